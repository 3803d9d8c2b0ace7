`timescale 1ns / 1ps

module standin_tb;

  import rx_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  d = 8'h00;
  `include "rx_logic_ports.svh"

  rx_logic dut (.*);

  always #2.5 clk = ~clk;

  // stand-in slice: noise-free levels, four slicers with their own offsets,
  // the unrolled select, and a PRBS7 far end that answers sender_idle late
  localparam int PIPE_CYCLES = 3;
  localparam int IDLE_DELAY_CYCLES = 44;

  real  fine_step = 1.9e-3;
  real  shift_lambda [4] = '{0.120, 0.150, 0.180, 0.210};
  real  main_cursor = 0.120;
  real  h1_cursor [2] = '{0.040, 0.040};
  real  front_offset = 3.0e-3;
  real  short_ratio = 0.0;
  real  offset_e0 = 20.0e-3;
  real  offset_e1 = -20.0e-3;
  real  offset_o0 = -8.0e-3;
  real  offset_o1 = 12.0e-3;
  bit   ignore_idle = 1'b0;
  int   flip_bit = -1;

  logic [6:0]  far_state = 7'h7F;
  logic [IDLE_DELAY_CYCLES-1:0] idle_line = '0;
  real         previous_level = 0.0;
  logic        previous_decision = 1'b0;
  logic [7:0]  pipe [PIPE_CYCLES];
  longint      cycle = 0;

  function automatic real code_value(input logic [6:0] code);
    return real'($signed(code));
  endfunction

  function automatic real threshold(input int phase, input logic branch);
    real offset;
    logic [6:0] code;
    if (phase == 0) begin
      offset = branch ? offset_e1 : offset_e0;
      code = branch ? dac_e1 : dac_e0;
    end else begin
      offset = branch ? offset_o1 : offset_o0;
      code = branch ? dac_o1 : dac_o0;
    end
    return offset + fine_step * code_value(code);
  endfunction

  always @(negedge clk) begin
    logic [7:0] decisions;
    logic       far_idle;
    logic       feedback;
    logic       branch;
    real        level;
    real        gain;
    real        input_v;

    idle_line <= {idle_line[IDLE_DELAY_CYCLES-2:0], sender_idle};
    far_idle = idle_line[IDLE_DELAY_CYCLES-1] && !ignore_idle;
    gain = cal_short ? short_ratio : 1.0;

    for (int i = 0; i < 8; i++) begin
      feedback = far_state[6] ^ far_state[5];
      far_state = {far_state[5:0], feedback};
      level = far_idle ? 0.0 : (feedback ? 1.0 : -1.0);
      input_v = front_offset + gain * (main_cursor * level + h1_cursor[i % 2] * previous_level)
                - (shift_on ? shift_lambda[shift] : 0.0);
      previous_level = level;
      branch = sel_force ? sel_value : previous_decision;
      decisions[i] = input_v > threshold(i % 2, branch);
      previous_decision = decisions[i];
    end

    for (int k = PIPE_CYCLES - 1; k > 0; k--) pipe[k] = pipe[k - 1];
    pipe[0] = decisions;
    d <= pipe[PIPE_CYCLES - 1] ^ ((flip_bit >= 0 && flip_bit < 8) ? (8'd1 << flip_bit) : 8'd0);
    flip_bit = -1;
    cycle++;
  end

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b0; paddr = address;
    @(negedge clk);
    penable = 1'b1;
    #1 data = prdata;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0;
  endtask

  // state changes, with +trace
  logic [3:0] last_state = 4'hF;
  longint     state_cycle = 0;
  bit         trace = 1'b0;

  always @(posedge clk) begin
    if (trace && dut.state_code != last_state) begin
      $display("  cycle %0d: state %0d after %0d cycles", cycle, dut.state_code, cycle - state_cycle);
      state_cycle = cycle;
    end
    last_state <= dut.state_code;
  end

  int failures = 0;
  int cases = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic restore_slice();
    main_cursor = 0.120; h1_cursor = '{0.040, 0.040}; front_offset = 3.0e-3; short_ratio = 0.0;
    offset_e0 = 20.0e-3; offset_e1 = -20.0e-3; offset_o0 = -8.0e-3; offset_o1 = 12.0e-3;
    ignore_idle = 1'b0;
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic wait_end(output logic [31:0] status_word, output int cycles);
    cycles = 0;
    while (!(train_done || train_fail) && cycles < 40000) begin
      @(posedge clk);
      cycles++;
    end
    apb_read(ADDR_STATUS, status_word);
  endtask

  function automatic int code_of(input logic [31:0] packed_codes, input int index);
    return $signed(packed_codes[8 * index +: 7]);
  endfunction

  task automatic expect_failure(input string name, input logic [3:0] expected);
    logic [31:0] status_word;
    int cycles;
    wait_end(status_word, cycles);
    cases++;
    check(train_fail && !train_done, {name, ": train_fail"});
    check(status_word[7:4] == expected, $sformatf("%s: status %0d, expected %0d", name, status_word[7:4], expected));
    $display("%-16s status %0d after %0d cycles", name, status_word[7:4], cycles);
  endtask

  initial begin
    logic [31:0] status_word;
    logic [31:0] trims;
    logic [31:0] codes;
    logic [31:0] h1_word;
    logic [31:0] levels_even;
    logic [31:0] levels_odd;
    logic [31:0] value;
    int cycles;
    int expected [4];

    for (int k = 0; k < PIPE_CYCLES; k++) pipe[k] = 8'h00;
    trace = $test$plusargs("trace");

    // normal training, opposite trims in the even phase
    reset_dut();
    wait_end(status_word, cycles);
    trace = 1'b0;
    cases++;
    apb_read(ADDR_TRIM, trims);
    apb_read(ADDR_CODES, codes);
    apb_read(ADDR_H1, h1_word);
    apb_read(ADDR_LEVEL_EVEN, levels_even);
    apb_read(ADDR_LEVEL_ODD, levels_odd);
    apb_read(ADDR_TRAIN_CYCLES, value);
    $display("normal           status %0d done %0d, %0d cycles (%.2f us)", status_word[7:4], train_done,
             value, value * 5.0e-3);
    $display("  trims e0 %0d e1 %0d o0 %0d o1 %0d", code_of(trims, 0), code_of(trims, 1),
             code_of(trims, 2), code_of(trims, 3));
    $display("  codes e0 %0d e1 %0d o0 %0d o1 %0d", code_of(codes, 0), code_of(codes, 1),
             code_of(codes, 2), code_of(codes, 3));
    $display("  h1 even %.3f odd %.3f fine codes, shift setting %0d", $signed(h1_word[15:0]) / 16.0,
             $signed(h1_word[31:16]) / 16.0, status_word[13:12]);
    $display("  level sums even %0d %0d, odd %0d %0d (1/32 fine code)", $signed(levels_even[15:0]),
             $signed(levels_even[31:16]), $signed(levels_odd[15:0]), $signed(levels_odd[31:16]));
    check(train_done && !train_fail && status_word[7:4] == STATUS_NONE, "normal: done");
    check(value < 20000, "normal: within 100 us");

    // trip codes floor((front - offset) / step), then +-h1 of 40 mV / 1.9 mV = 21 codes
    expected = '{-9 - 21, 12 + 21, 5 - 21, -5 + 21};
    for (int k = 0; k < 4; k++) begin
      check(code_of(codes, k) - expected[k] <= 1 && expected[k] - code_of(codes, k) <= 1,
            $sformatf("normal: code %0d is %0d, expected %0d", k, code_of(codes, k), expected[k]));
    end

    // restart over APB
    apb_write(ADDR_CTRL, 32'h3);
    repeat (2) @(posedge clk);
    #1 check(!train_done, "restart: done cleared");
    wait_end(status_word, cycles);
    cases++;
    check(train_done && status_word[7:4] == STATUS_NONE, "restart: done again");
    $display("restart          status %0d after %0d cycles", status_word[7:4], cycles);

    // far end ignores sender_idle
    restore_slice();
    ignore_idle = 1'b1;
    short_ratio = 0.3;
    reset_dut();
    expect_failure("not quiet", STATUS_CAL_NOT_QUIET);

    // slicer offset beyond the DAC span
    restore_slice();
    offset_o0 = 0.200;
    reset_dut();
    expect_failure("cal range", STATUS_CAL_RANGE);

    // levels of 192 and 184 mV lie above trim + 8 codes (18 mV) until the third setting (180 mV);
    // two levels this close never straddle the threshold, so no count ties
    restore_slice();
    main_cursor = 0.185;
    h1_cursor = '{0.004, 0.004};
    reset_dut();
    wait_end(status_word, cycles);
    cases++;
    apb_read(ADDR_CODES, codes);
    check(train_done && status_word[7:4] == STATUS_NONE, "shift setting: done");
    check(status_word[13:12] == 2'd2, $sformatf("shift setting: %0d, expected 2", status_word[13:12]));
    expected = '{-9 - 2, 12 + 2, 5 - 2, -5 + 2};
    for (int k = 0; k < 4; k++) begin
      check(code_of(codes, k) - expected[k] <= 1 && expected[k] - code_of(codes, k) <= 1,
            $sformatf("shift setting: code %0d is %0d, expected %0d", k, code_of(codes, k), expected[k]));
    end
    $display("shift setting    status %0d, setting %0d after %0d cycles", status_word[7:4], status_word[13:12], cycles);

    // levels beyond the largest shift, the lower one 53 mV above the threshold at 210 mV
    restore_slice();
    main_cursor = 0.300;
    reset_dut();
    expect_failure("adapt range", STATUS_ADAPT_RANGE);

    // a threshold beyond the fine range
    restore_slice();
    offset_e1 = -0.091;
    reset_dut();
    expect_failure("threshold range", STATUS_ADAPT_RANGE);
    apb_read(ADDR_TRIM, trims);
    check(code_of(trims, 1) == 49, $sformatf("threshold range: trim e1 %0d, expected 49", code_of(trims, 1)));

    // a negative tap of 19 mV, 10 codes, lowers branch 1 and raises branch 0
    restore_slice();
    h1_cursor = '{-0.019, -0.019};
    reset_dut();
    wait_end(status_word, cycles);
    cases++;
    apb_read(ADDR_H1, h1_word);
    apb_read(ADDR_CODES, codes);
    check(train_done && status_word[7:4] == STATUS_NONE, "negative h1: done");
    expected = '{-9 + 10, 12 - 10, 5 + 10, -5 - 10};
    for (int k = 0; k < 4; k++) begin
      check(code_of(codes, k) - expected[k] <= 1 && expected[k] - code_of(codes, k) <= 1,
            $sformatf("negative h1: code %0d is %0d, expected %0d", k, code_of(codes, k), expected[k]));
    end
    $display("negative h1      status %0d, h1 %.3f %.3f, codes e0 %0d e1 %0d o0 %0d o1 %0d", status_word[7:4],
             $signed(h1_word[15:0]) / 16.0, $signed(h1_word[31:16]) / 16.0, code_of(codes, 0), code_of(codes, 1),
             code_of(codes, 2), code_of(codes, 3));

    // taps of opposite sign in the two phases set both to zero, so the thresholds are the trims
    restore_slice();
    h1_cursor = '{0.040, -0.040};
    reset_dut();
    wait_end(status_word, cycles);
    cases++;
    apb_read(ADDR_H1, h1_word);
    apb_read(ADDR_TRIM, trims);
    apb_read(ADDR_CODES, codes);
    check(train_done && h1_word == 32'd0 && codes == trims, "opposite signs: both h1 zero");
    $display("opposite signs   status %0d, h1 %0h, codes %0h, trims %0h", status_word[7:4], h1_word, codes, trims);

    // every time-out, forced by a small register value
    restore_slice();
    reset_dut();
    apb_write(ADDR_CAL_TIMEOUT, 32'd100);
    expect_failure("cal timeout", STATUS_CAL_TIMEOUT);
    reset_dut();
    apb_write(ADDR_LOCK_TIMEOUT, 32'd17);
    expect_failure("lock timeout", STATUS_LOCK_TIMEOUT);
    reset_dut();
    apb_write(ADDR_ADAPT_TIMEOUT, 32'd500);
    expect_failure("adapt timeout", STATUS_ADAPT_TIMEOUT);
    reset_dut();
    apb_write(ADDR_VERIFY_TIMEOUT, 32'd1000);
    expect_failure("verify timeout", STATUS_VERIFY_TIMEOUT);

    // one flipped bit in the counted window
    reset_dut();
    wait (dut.state_code == 4'(STATE_VERIFY));
    repeat (1000) @(negedge clk);
    flip_bit = 5;
    expect_failure("verify errors", STATUS_VERIFY_ERRORS);
    apb_read(ADDR_CHECK_ERRORS, value);
    check(value == 1, $sformatf("verify errors: %0d counted, expected 1", value));

    // automatic training cancelled during the first settle
    reset_dut();
    apb_write(ADDR_CTRL, 32'h0);
    repeat (400) @(negedge clk);
    cases++;
    apb_read(ADDR_STATUS, status_word);
    check(status_word[2:0] == 3'b000 && !cal_short && !sender_idle, "auto-train cleared: idle");

    // manual mode drives the slice controls from the registers
    apb_write(ADDR_CTRL, 32'h4);
    apb_write(ADDR_MANUAL_CODES, 32'h3F_40_05_7B);
    apb_write(ADDR_MANUAL_CTRL, 32'h5B);
    @(posedge clk);
    #1 cases++;
    check(dac_e0 == 7'h7B && dac_e1 == 7'h05 && dac_o0 == 7'h40 && dac_o1 == 7'h3F, "manual: codes");
    check(shift_on && shift == 2'd2 && sel_force && !sel_value && cal_short && sender_idle, "manual: controls");
    apb_read(ADDR_MANUAL_CODES, value);
    check(value == 32'h3F_40_05_7B, "manual: read back");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
