module rx_mux_model (
  input  logic               tick,
  input  logic               d0,
  input  logic               d1,
  input  rx_model_pkg::tag_t tag0,
  input  rx_model_pkg::tag_t tag1,
  input  logic               sel,
  input  logic               force_select,
  input  logic               value,
  output logic               q,
  output rx_model_pkg::tag_t tag
);

  logic               branch;
  rx_model_pkg::tag_t picked;

  initial begin
    q = 1'b0;
    tag = '0;
  end

  // one time step of delay, so that the cross-fed pair can never form a zero-delay loop
  always @(posedge tick) begin
    branch = force_select ? value : sel;
    picked = branch ? tag1 : tag0;
    picked.branch = branch;
    q <= branch ? d1 : d0;
    tag <= picked;
  end

endmodule
