module rx_prbs_check
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  bits,
  input  logic        run,
  input  logic        count_enable,
  input  logic        count_clear,
  output logic [7:0]  reference,
  output logic        reference_prev,
  output logic        locked,
  output logic        error_now,
  output logic [23:0] errors
);

  logic [6:0]  history;
  logic [6:0]  history_next;
  logic [14:0] next_window;
  logic [14:0] received_window;
  logic [6:0]  good_run;
  logic [7:0]  predicted_good;
  logic [7:0]  mismatch;
  logic [3:0]  mismatch_count;
  logic [3:0]  trailing_good;
  logic [7:0]  good_run_next;
  logic [3:0]  pending;
  logic        counting;
  logic [4:0]  low_sum;
  logic [19:0] errors_high_plus;

  // history[0] is the oldest of the seven bits before the word in bits
  assign received_window = {bits, history};
  assign reference_prev  = history[6];
  assign mismatch        = bits ^ reference;
  assign counting        = count_enable && run && locked;
  assign error_now       = (counting && mismatch != 8'd0) || pending != 4'd0;

  // the reference of the next word is registered, so that it arrives with that word
  assign history_next = locked ? reference[7:1] : bits[7:1];

  always_comb begin
    next_window = {8'b0, history_next};
    for (int i = 0; i < 8; i++) begin
      next_window[7 + i] = next_window[1 + i] ^ next_window[i];
    end
  end

  // seeding: a bit is good when it follows from the seven received before it,
  // and an all-zero window never counts, so a dead input cannot lock
  always_comb begin
    for (int i = 0; i < 8; i++) begin
      predicted_good[i] = (received_window[7 + i] == (received_window[1 + i] ^ received_window[i]))
                          && (received_window[i +: 7] != 7'd0);
    end
  end

  always_comb begin
    trailing_good = 4'd0;
    for (int i = 0; i < 8; i++) begin
      if (predicted_good[i]) begin
        trailing_good = trailing_good + 4'd1;
      end else begin
        trailing_good = 4'd0;
      end
    end
  end

  // adder tree, kept shallow for the slow corner
  logic [1:0] mismatch_pair [4];
  logic [2:0] mismatch_half [2];

  always_comb begin
    for (int i = 0; i < 4; i++) begin
      mismatch_pair[i] = {1'b0, mismatch[2 * i]} + {1'b0, mismatch[2 * i + 1]};
    end
    for (int i = 0; i < 2; i++) begin
      mismatch_half[i] = {1'b0, mismatch_pair[2 * i]} + {1'b0, mismatch_pair[2 * i + 1]};
    end
  end

  assign mismatch_count = {1'b0, mismatch_half[0]} + {1'b0, mismatch_half[1]};
  assign low_sum        = {1'b0, errors[3:0]} + {1'b0, pending};

  assign good_run_next = (trailing_good == 4'd8) ? {1'b0, good_run} + 8'd8 : {4'd0, trailing_good};

  // lock and free run
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history   <= '0;
      reference <= '0;
      good_run  <= '0;
      locked    <= 1'b0;
    end else if (!run) begin
      good_run <= '0;
      locked   <= 1'b0;
    end else begin
      history   <= history_next;
      reference <= next_window[14:7];
      if (!locked) begin
        if (good_run_next >= 8'(LOCK_BITS)) begin
          locked   <= 1'b1;
          good_run <= '0;
        end else begin
          good_run <= good_run_next[6:0];
        end
      end
    end
  end

  // error count, saturating, one word behind the mismatch. The upper bits step to a value
  // computed in the cycle before, which holds because a carry out of the low four bits
  // leaves them at 7 or less, and at most 8 are added a cycle, so carries never come back to back.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pending          <= '0;
      errors           <= '0;
      errors_high_plus <= 20'd1;
    end else if (count_clear) begin
      pending          <= '0;
      errors           <= '0;
      errors_high_plus <= 20'd1;
    end else begin
      pending          <= counting ? mismatch_count : 4'd0;
      errors_high_plus <= errors[23:4] + 20'd1;
      if (low_sum[4] && errors[23:4] == 20'hFFFFF) begin
        errors <= 24'hFFFFFF;
      end else if (low_sum[4]) begin
        errors <= {errors_high_plus, low_sum[3:0]};
      end else begin
        errors[3:0] <= low_sum[3:0];
      end
    end
  end

endmodule
