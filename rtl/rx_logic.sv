module rx_logic
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  d,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [6:0]  dac_e0,
  output logic [6:0]  dac_e1,
  output logic [6:0]  dac_o0,
  output logic [6:0]  dac_o1,
  output logic        shift_on,
  output logic [1:0]  shift,
  output logic        sel_force,
  output logic        sel_value,
  output logic        cal_short,
  output logic        sender_idle,

  output logic [15:0] word,
  output logic        word_clk,
  output logic        train_done,
  output logic        train_fail
);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync <= 2'b00;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
    end
  end

  assign reset_n = reset_sync[1];

  // received bits
  logic [7:0] bits;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      bits <= '0;
    end else begin
      bits <= d;
    end
  end

  rx_gearbox gearbox (
    .clk      (clk),
    .rst_n    (reset_n),
    .d        (d),
    .word     (word),
    .word_clk (word_clk)
  );

  // registers
  logic        auto_train;
  logic        start;
  logic        manual;
  logic [27:0] manual_codes;
  logic [6:0]  manual_controls;
  logic        check_enable;
  logic        check_clear_user;
  logic [15:0] settle_cycles;
  logic [15:0] idle_wait_cycles;
  logic [5:0]  h1_init;
  logic [7:0]  iterations;
  logic [15:0] cal_timeout;
  logic [15:0] lock_timeout;
  logic [15:0] adapt_timeout;
  logic [15:0] verify_timeout;

  // sequencer results
  logic        busy;
  logic [3:0]  status;
  logic [3:0]  state_code;
  logic [6:0]  code_e0;
  logic [6:0]  code_e1;
  logic [6:0]  code_o0;
  logic [6:0]  code_o1;
  logic        seq_shift_on;
  logic [1:0]  seq_shift;
  logic        seq_force;
  logic        seq_value;
  logic        seq_short;
  logic        seq_idle;
  logic [6:0]  trim_e0;
  logic [6:0]  trim_e1;
  logic [6:0]  trim_o0;
  logic [6:0]  trim_o1;
  logic [11:0] level_a_even;
  logic [11:0] level_b_even;
  logic [11:0] level_a_odd;
  logic [11:0] level_b_odd;
  logic [15:0] h1_even;
  logic [15:0] h1_odd;
  logic [19:0] train_cycles;

  // prbs checker
  logic [7:0]  reference;
  logic        reference_prev;
  logic        locked;
  logic        error_now;
  logic [23:0] errors;
  logic        seq_check_run;
  logic        seq_check_count;
  logic        seq_check_clear;

  rx_regs regs (
    .clk              (clk),
    .rst_n            (reset_n),
    .psel             (psel),
    .penable          (penable),
    .pwrite           (pwrite),
    .paddr            (paddr),
    .pwdata           (pwdata),
    .prdata           (prdata),
    .pready           (pready),
    .pslverr          (pslverr),
    .auto_train       (auto_train),
    .start            (start),
    .manual           (manual),
    .manual_codes     (manual_codes),
    .manual_controls  (manual_controls),
    .check_enable     (check_enable),
    .check_clear      (check_clear_user),
    .settle_cycles    (settle_cycles),
    .idle_wait_cycles (idle_wait_cycles),
    .h1_init          (h1_init),
    .iterations       (iterations),
    .cal_timeout      (cal_timeout),
    .lock_timeout     (lock_timeout),
    .adapt_timeout    (adapt_timeout),
    .verify_timeout   (verify_timeout),
    .busy             (busy),
    .done             (train_done),
    .fail             (train_fail),
    .status           (status),
    .state            (state_code),
    .shift            (seq_shift),
    .locked           (locked),
    .trims            ({trim_o1, trim_o0, trim_e1, trim_e0}),
    .codes            ({dac_o1, dac_o0, dac_e1, dac_e0}),
    .level_a_even     (level_a_even),
    .level_b_even     (level_b_even),
    .level_a_odd      (level_a_odd),
    .level_b_odd      (level_b_odd),
    .h1_even          (h1_even),
    .h1_odd           (h1_odd),
    .errors           (errors),
    .train_cycles     (train_cycles)
  );

  rx_prbs_check prbs (
    .clk            (clk),
    .rst_n          (reset_n),
    .bits           (bits),
    .run            (busy ? seq_check_run : check_enable),
    .count_enable   (busy ? seq_check_count : check_enable),
    .count_clear    (seq_check_clear || check_clear_user),
    .reference      (reference),
    .reference_prev (reference_prev),
    .locked         (locked),
    .error_now      (error_now),
    .errors         (errors)
  );

  rx_sequencer sequencer (
    .clk              (clk),
    .rst_n            (reset_n),
    .start            (start),
    .auto_train       (auto_train),
    .manual           (manual),
    .settle_cycles    (settle_cycles),
    .idle_wait_cycles (idle_wait_cycles),
    .h1_init          (h1_init),
    .iterations       (iterations),
    .cal_timeout      (cal_timeout),
    .lock_timeout     (lock_timeout),
    .adapt_timeout    (adapt_timeout),
    .verify_timeout   (verify_timeout),
    .bits             (bits),
    .reference        (reference),
    .reference_prev   (reference_prev),
    .locked           (locked),
    .errors           (errors),
    .error_now        (error_now),
    .check_run        (seq_check_run),
    .check_count      (seq_check_count),
    .check_clear      (seq_check_clear),
    .code_e0          (code_e0),
    .code_e1          (code_e1),
    .code_o0          (code_o0),
    .code_o1          (code_o1),
    .shift_on         (seq_shift_on),
    .shift            (seq_shift),
    .sel_force        (seq_force),
    .sel_value        (seq_value),
    .cal_short        (seq_short),
    .sender_idle      (seq_idle),
    .busy             (busy),
    .done             (train_done),
    .fail             (train_fail),
    .status           (status),
    .state_code       (state_code),
    .trim_e0          (trim_e0),
    .trim_e1          (trim_e1),
    .trim_o0          (trim_o0),
    .trim_o1          (trim_o1),
    .level_a_even     (level_a_even),
    .level_b_even     (level_b_even),
    .level_a_odd      (level_a_odd),
    .level_b_odd      (level_b_odd),
    .h1_even          (h1_even),
    .h1_odd           (h1_odd),
    .train_cycles     (train_cycles)
  );

  // manual mode hands the slice controls to the registers
  assign dac_e0      = manual ? manual_codes[6:0]    : code_e0;
  assign dac_e1      = manual ? manual_codes[13:7]   : code_e1;
  assign dac_o0      = manual ? manual_codes[20:14]  : code_o0;
  assign dac_o1      = manual ? manual_codes[27:21]  : code_o1;
  assign shift_on    = manual ? manual_controls[0]   : seq_shift_on;
  assign sel_force   = manual ? manual_controls[1]   : seq_force;
  assign sel_value   = manual ? manual_controls[2]   : seq_value;
  assign cal_short   = manual ? manual_controls[3]   : seq_short;
  assign sender_idle = manual ? manual_controls[4]   : seq_idle;
  assign shift       = manual ? manual_controls[6:5] : seq_shift;

endmodule
