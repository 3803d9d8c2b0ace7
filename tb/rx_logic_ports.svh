// The APB inputs and every output of rx_logic, declared once for each testbench that instantiates
// it (dut or the model harness). The testbench declares clk, rst_n and d itself, since each drives
// them differently.

  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'h0;

  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [6:0]  dac_e0;
  logic [6:0]  dac_e1;
  logic [6:0]  dac_o0;
  logic [6:0]  dac_o1;
  logic        shift_on;
  logic [1:0]  shift;
  logic        sel_force;
  logic        sel_value;
  logic        cal_short;
  logic        sender_idle;
  logic [15:0] word;
  logic        word_clk;
  logic        train_done;
  logic        train_fail;
