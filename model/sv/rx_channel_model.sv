module rx_channel_model (
  input  logic   tick,
  input  longint count,
  input  real    scale,
  input  real    symbol,
  input  logic   cal_short,
  output real    y
);

  real history[];
  int  newest;
  int  depth;
  real sum;

  initial y = 0.0;

  // y(n) = front_offset + sum of a_k p(n - 32k), scaled down while the inputs are shorted
  always @(posedge tick) begin
    if (count == 0) begin
      depth = (rx_model_pkg::pulse.size() + 31) / 32;
      history = new[depth];
      foreach (history[i]) history[i] = 0.0;
      newest = 0;
    end
    if (count % 32 == 0) begin
      newest = (newest + 1) % depth;
      history[newest] = symbol;
    end

    sum = 0.0;
    for (int i = 0; i < depth; i++) begin
      int sample;
      sample = int'(count % 32) + 32 * i;
      if (sample < rx_model_pkg::pulse.size())
        sum += history[(newest - i + depth) % depth] * rx_model_pkg::pulse[sample];
    end
    sum = scale * sum * (cal_short ? rx_model_pkg::short_ratio : 1.0);
    if (sum + rx_model_pkg::front_offset > rx_model_pkg::SIGNAL_LIMIT
        || sum + rx_model_pkg::front_offset < -rx_model_pkg::SIGNAL_LIMIT)
      $fatal(1, "model: slicer input %g V beyond %g V at tick %0d", sum + rx_model_pkg::front_offset,
             rx_model_pkg::SIGNAL_LIMIT, count);
    y <= sum + rx_model_pkg::front_offset;
  end

endmodule
