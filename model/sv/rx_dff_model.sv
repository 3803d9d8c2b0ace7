module rx_dff_model (
  input  logic               clk,
  input  logic               d,
  input  rx_model_pkg::tag_t tag_in,
  output logic               q,
  output rx_model_pkg::tag_t tag
);

  initial begin
    q = 1'b0;
    tag = '0;
  end

  always @(posedge clk) begin
    q <= d;
    tag <= tag_in;
  end

endmodule
