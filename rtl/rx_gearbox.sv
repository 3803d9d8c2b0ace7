module rx_gearbox (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  d,
  output logic [15:0] word,
  output logic        word_clk
);

  logic [7:0] first_half;

  // word and word_clk change together, on the edge that takes word_clk low
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_clk   <= 1'b0;
      first_half <= '0;
      word       <= '0;
    end else begin
      word_clk <= ~word_clk;
      if (word_clk) begin
        word <= {d, first_half};
      end else begin
        first_half <= d;
      end
    end
  end

endmodule
