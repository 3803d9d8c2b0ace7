module rx_far_end_model #(
  parameter real BULK_DELAY = 111.0e-9
) (
  input  logic   tick,
  input  longint count,
  input  logic   sender_idle,
  input  logic   ignore_idle,
  input  logic   round_trip,
  input  logic   hold_mid,
  input  logic   restart,
  output real    symbol,
  output longint origin
);

  logic [6:0] state;
  logic       feedback;
  logic       idle;
  longint     delay_ticks;
  longint     change_tick[$];
  logic       change_level[$];
  logic       requested;
  logic       fresh;

  initial begin
    state = 7'h7F;
    symbol = 0.0;
    origin = 0;
    idle = 1'b0;
    requested = 1'b0;
  end

  // the idle request and the idle level take delay_ticks to reach the slicer, both ways
  always @(posedge tick) begin
    if (count == 0) begin
      delay_ticks = longint'($rtoi((rx_model_pkg::idle_delay + (round_trip ? 2.0 * BULK_DELAY : 0.0))
                                   / rx_model_pkg::ui * 32.0 + 0.5));
    end
    if (sender_idle !== requested) begin
      requested = sender_idle;
      change_tick.push_back(count + delay_ticks);
      change_level.push_back(sender_idle);
    end
    while (change_tick.size() > 0 && change_tick[0] <= count) begin
      idle = ignore_idle ? 1'b0 : change_level[0];
      void'(change_tick.pop_front());
      void'(change_level.pop_front());
    end

    // launch one tick early, so that the channel holds bit k from tick 32k on
    if (count % 32 == 31) begin
      fresh = restart && (count + 1) % 64 == 0;
      if (fresh) begin
        state = 7'h7F;
        origin <= count + 1;
      end
      feedback = state[6] ^ state[5];
      state = {state[5:0], feedback};
      symbol <= (idle || hold_mid && !fresh) ? 0.0 : (feedback ? 1.0 : -1.0);
    end
  end

endmodule
