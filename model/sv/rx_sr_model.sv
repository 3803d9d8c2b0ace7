module rx_sr_model (
  input  logic               tick,
  input  logic               s,
  input  logic               r,
  input  rx_model_pkg::tag_t tag_in,
  output logic               q,
  output rx_model_pkg::tag_t tag
);

  initial begin
    q = 1'b0;
    tag = '0;
  end

  always @(posedge tick) begin
    if (s || r) begin
      q <= s;
      tag <= tag_in;
    end
  end

endmodule
