module rx_thresholds (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [11:0] level_a_even,
  input  logic [11:0] level_b_even,
  input  logic [11:0] level_a_odd,
  input  logic [11:0] level_b_odd,
  input  logic [6:0]  trim_e0,
  input  logic [6:0]  trim_e1,
  input  logic [6:0]  trim_o0,
  input  logic [6:0]  trim_o1,
  input  logic [7:0]  range_ratio,
  output logic [15:0] h1_even,
  output logic [15:0] h1_odd,
  output logic [6:0]  code_e0,
  output logic [6:0]  code_e1,
  output logic [6:0]  code_o0,
  output logic [6:0]  code_o1,
  output logic        at_end,
  output logic        ready
);

  localparam logic [3:0] STEP_H1       = 4'd9;
  localparam logic [3:0] STEP_ROUND    = 4'd10;
  localparam logic [3:0] STEP_CODES    = 4'd11;
  localparam logic [3:0] STEP_CHECK    = 4'd12;

  logic [3:0]         step;
  logic [7:0]         multiplier;
  logic signed [21:0] multiplicand_even;
  logic signed [21:0] multiplicand_odd;
  logic signed [21:0] product_even;
  logic signed [21:0] product_odd;
  logic signed [15:0] h1_raw_even;
  logic signed [15:0] h1_raw_odd;
  logic signed [11:0] h1_code_even;
  logic signed [11:0] h1_code_odd;
  logic signed [11:0] final_e0;
  logic signed [11:0] final_e1;
  logic signed [11:0] final_o0;
  logic signed [11:0] final_o1;

  function automatic logic signed [21:0] difference(input logic [11:0] minuend, input logic [11:0] subtrahend);
    return 22'($signed(minuend)) - 22'($signed(subtrahend));
  endfunction

  function automatic logic signed [11:0] widen(input logic [6:0] code);
    return {{5{code[6]}}, code};
  endfunction

  function automatic logic reaches_end(input logic signed [11:0] value);
    return (value >= 12'sd63) || (value <= -12'sd64);
  endfunction

  function automatic logic signed [11:0] round_code(input logic [15:0] value);
    return $signed({1'b0, 11'((value + 16'd8) >> 4)});
  endfunction

  assign h1_raw_even = 16'(product_even >>> 6);
  assign h1_raw_odd  = 16'(product_odd >>> 6);
  assign code_e0     = final_e0[6:0];
  assign code_e1     = final_e1[6:0];
  assign code_o0     = final_o0[6:0];
  assign code_o1     = final_o1[6:0];

  // shift-and-add multiply by range_ratio, one bit a cycle, to keep the adders short
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step              <= '0;
      multiplier        <= '0;
      multiplicand_even <= '0;
      multiplicand_odd  <= '0;
      product_even      <= '0;
      product_odd       <= '0;
      h1_even           <= '0;
      h1_odd            <= '0;
      h1_code_even      <= '0;
      h1_code_odd       <= '0;
      final_e0          <= '0;
      final_e1          <= '0;
      final_o0          <= '0;
      final_o1          <= '0;
      at_end            <= 1'b0;
      ready             <= 1'b0;
    end else if (!run) begin
      step  <= '0;
      ready <= 1'b0;
    end else begin
      if (step != STEP_CHECK + 4'd1) begin
        step <= step + 4'd1;
      end

      if (step == 4'd0) begin
        multiplier        <= range_ratio;
        multiplicand_even <= difference(level_a_even, level_b_even);
        multiplicand_odd  <= difference(level_a_odd, level_b_odd);
        product_even      <= 22'sd32;
        product_odd       <= 22'sd32;
      end else if (step < STEP_H1) begin
        if (multiplier[0]) begin
          product_even <= product_even + multiplicand_even;
          product_odd  <= product_odd + multiplicand_odd;
        end
        multiplier        <= multiplier >> 1;
        multiplicand_even <= multiplicand_even <<< 1;
        multiplicand_odd  <= multiplicand_odd <<< 1;
      end

      // h1 is clamped at zero so that branch 1 never sits below branch 0
      if (step == STEP_H1) begin
        h1_even <= h1_raw_even[15] ? 16'd0 : h1_raw_even;
        h1_odd  <= h1_raw_odd[15] ? 16'd0 : h1_raw_odd;
      end

      if (step == STEP_ROUND) begin
        h1_code_even <= round_code(h1_even);
        h1_code_odd  <= round_code(h1_odd);
      end

      if (step == STEP_CODES) begin
        final_e1 <= widen(trim_e1) + h1_code_even;
        final_e0 <= widen(trim_e0) - h1_code_even;
        final_o1 <= widen(trim_o1) + h1_code_odd;
        final_o0 <= widen(trim_o0) - h1_code_odd;
      end

      if (step == STEP_CHECK) begin
        at_end <= reaches_end(final_e0) || reaches_end(final_e1) || reaches_end(final_o0) || reaches_end(final_o1);
        ready  <= 1'b1;
      end
    end
  end

endmodule
