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
  output logic [15:0] h1_even,
  output logic [15:0] h1_odd,
  output logic [6:0]  code_e0,
  output logic [6:0]  code_e1,
  output logic [6:0]  code_o0,
  output logic [6:0]  code_o1,
  output logic        at_end,
  output logic        ready
);

  localparam logic [2:0] STEP_H1    = 3'd1;
  localparam logic [2:0] STEP_ROUND = 3'd2;
  localparam logic [2:0] STEP_SIGN  = 3'd3;
  localparam logic [2:0] STEP_CODES = 3'd4;
  localparam logic [2:0] STEP_CHECK = 3'd5;

  logic [2:0]         step;
  logic signed [12:0] difference_even;
  logic signed [12:0] difference_odd;
  logic signed [11:0] h1_code_even;
  logic signed [11:0] h1_code_odd;
  logic signed [11:0] final_e0;
  logic signed [11:0] final_e1;
  logic signed [11:0] final_o0;
  logic signed [11:0] final_o1;
  logic               opposite;

  function automatic logic signed [12:0] difference(input logic [11:0] minuend, input logic [11:0] subtrahend);
    return 13'($signed(minuend)) - 13'($signed(subtrahend));
  endfunction

  // level sums in 1/32 code, so half their difference is a quarter of it in 1/16 code
  function automatic logic [15:0] half_difference(input logic signed [12:0] value);
    logic signed [15:0] wide;
    wide = 16'(value) + 16'sd2;
    return 16'(wide >>> 2);
  endfunction

  function automatic logic signed [11:0] round_code(input logic [15:0] value);
    logic signed [15:0] wide;
    wide = $signed(value) + 16'sd8;
    return 12'(wide >>> 4);
  endfunction

  function automatic logic signed [11:0] widen(input logic [6:0] code);
    return {{5{code[6]}}, code};
  endfunction

  function automatic logic reaches_end(input logic signed [11:0] value);
    return (value >= 12'sd63) || (value <= -12'sd64);
  endfunction

  assign opposite = ((h1_code_even > 12'sd0) && (h1_code_odd < 12'sd0))
                    || ((h1_code_even < 12'sd0) && (h1_code_odd > 12'sd0));
  assign code_e0  = final_e0[6:0];
  assign code_e1  = final_e1[6:0];
  assign code_o0  = final_o0[6:0];
  assign code_o1  = final_o1[6:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step            <= '0;
      difference_even <= '0;
      difference_odd  <= '0;
      h1_even         <= '0;
      h1_odd          <= '0;
      h1_code_even    <= '0;
      h1_code_odd     <= '0;
      final_e0        <= '0;
      final_e1        <= '0;
      final_o0        <= '0;
      final_o1        <= '0;
      at_end          <= 1'b0;
      ready           <= 1'b0;
    end else if (!run) begin
      step  <= '0;
      ready <= 1'b0;
    end else begin
      if (step != STEP_CHECK + 3'd1) begin
        step <= step + 3'd1;
      end

      if (step == 3'd0) begin
        difference_even <= difference(level_a_even, level_b_even);
        difference_odd  <= difference(level_a_odd, level_b_odd);
      end

      if (step == STEP_H1) begin
        h1_even <= half_difference(difference_even);
        h1_odd  <= half_difference(difference_odd);
      end

      if (step == STEP_ROUND) begin
        h1_code_even <= round_code(h1_even);
        h1_code_odd  <= round_code(h1_odd);
      end

      // phases with opposite signs would make the cross-fed muxes an inverting loop, so both taps go
      if (step == STEP_SIGN && opposite) begin
        h1_even      <= '0;
        h1_odd       <= '0;
        h1_code_even <= '0;
        h1_code_odd  <= '0;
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
