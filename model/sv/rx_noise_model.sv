module rx_noise_model (
  input  logic   tick,
  input  longint count,
  output real    noise
);

  longint unsigned state;
  longint unsigned first;

  initial noise = 0.0;

  // one independent gaussian sample a time step, seeded from the parameter file
  always @(posedge tick) begin
    if (count == 0) state = {32'h9E3779B9, rx_model_pkg::seed} | 64'd1;
    first = rx_model_pkg::next_state(state);
    state = rx_model_pkg::next_state(first);
    noise <= rx_model_pkg::noise_rms * rx_model_pkg::gaussian(first, state);
  end

endmodule
