module rx_time_model (
  input  logic   run,
  output logic   tick,
  output longint count
);
  timeunit 1ps;
  timeprecision 1fs;

  real step_ps;
  realtime last;

  // count moves before tick rises, so every process on the edge reads the same index
  initial begin
    tick = 1'b0;
    count = -1;
    wait (run);
    step_ps = rx_model_pkg::ui / rx_model_pkg::SAMPLES_PER_UI * 1.0e12;
    forever begin
      #(step_ps / 2.0);
      count = count + 1;
      tick = 1'b1;
      #(step_ps / 2.0);
      tick = 1'b0;
    end
  end

  always @(posedge tick) begin
    if (count > 0 && ($realtime - last - step_ps > 1.0e-3 || $realtime - last - step_ps < -1.0e-3))
      $fatal(1, "model: time step %g ps, ui/32 is %g ps", $realtime - last, step_ps);
    last = $realtime;
  end

endmodule
