module rx_clock_model (
  input  logic   tick,
  input  longint count,
  output logic   ck0,
  output logic   ck180
);

  longint even_tick;
  longint odd_tick;

  initial begin
    ck0 = 1'b0;
    ck180 = 1'b0;
  end

  // a clock rises at the sampling instant of each bit of its phase, bit k launched at tick 32k
  always @(posedge tick) begin
    if (count == 0) begin
      even_tick = longint'($rtoi(rx_model_pkg::sample_even / rx_model_pkg::ui * 32.0 + 0.5));
      odd_tick = longint'($rtoi(rx_model_pkg::sample_odd / rx_model_pkg::ui * 32.0 + 0.5)) + 32;
    end
    ck0 <= count >= even_tick && (count - even_tick) % 64 < 32;
    ck180 <= count >= odd_tick && (count - odd_tick) % 64 < 32;
  end

endmodule
