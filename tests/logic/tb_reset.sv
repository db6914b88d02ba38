// ==============================================================================
// tb_reset.sv  Icarus reset test of the transmitter logic
// ==============================================================================

`timescale 1ps / 1ps

module tb_reset;

  logic        word_clk = 1'b1;
  logic        load_clk = 1'b1;
  logic        bank_ck0, bank_ck180;
  logic        rst_n    = 1'b1;
  logic [4:0]  reg_addr = 5'd0;
  logic [31:0] reg_wdata = 32'd0;
  logic        reg_we   = 1'b0;
  logic [63:0] word     = 64'd0;
  logic [3:0]  rb       = 4'd0;
  logic        decision = 1'b0;

  logic [31:0] reg_rdata;
  logic [79:0] launch;
  logic [1:0]  s;
  logic [3:0]  lat;
  logic [7:0]  tap;
  logic        swap, comp_en, comp_clock, sense_sel;
  logic [4:0]  fs;

  tx_logic dut (.*);

  always #320 load_clk = !load_clk;

  assign bank_ck0   = load_clk;
  assign bank_ck180 = !load_clk;
  always #640 word_clk = !word_clk;

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int unknown_outputs = 0;
  int reset_errors    = 0;

  task automatic count_unknown(input string name, input logic [79:0] bits, input int width);
    for (int i = 0; i < width; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown: %s[%0d] = %b", name, i, bits[i]);
      end
  endtask

  task automatic expect_value(input string name, input logic [79:0] found, input logic [79:0] wanted);
    if (found !== wanted) begin
      reset_errors++;
      $display("reset value: %s = %h, expected %h", name, found, wanted);
    end
  endtask

  task automatic check_outputs;
    count_unknown("reg_rdata",  80'(reg_rdata),  32);
    count_unknown("launch",     launch,          80);
    count_unknown("s",          80'(s),           2);
    count_unknown("lat",        80'(lat),         4);
    count_unknown("tap",        80'(tap),         8);
    count_unknown("swap",       80'(swap),        1);
    count_unknown("comp_en",    80'(comp_en),     1);
    count_unknown("comp_clock", 80'(comp_clock),  1);
    count_unknown("sense_sel",  80'(sense_sel),   1);
    count_unknown("fs",         80'(fs),          5);
  endtask

  task automatic read_register(input logic [4:0] address, output logic [31:0] data);
    @(negedge load_clk);
    reg_addr = address;
    repeat (2) @(negedge load_clk);
    data = reg_rdata;
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  logic [31:0] data;

  initial begin
    // reset is asynchronous, so outputs must be known before any clock edge
    #1 rst_n = 1'b0;
    #1 check_outputs();
    repeat (4) @(negedge load_clk);
    check_outputs();
    rst_n = 1'b1;
    repeat (8) @(negedge load_clk);
    check_outputs();

    expect_value("s",          80'(s),          80'd2);
    expect_value("lat",        80'(lat),        80'b0110);
    expect_value("launch",     launch,          80'd0);
    expect_value("comp_en",    80'(comp_en),    80'd0);
    expect_value("comp_clock", 80'(comp_clock), 80'd0);
    expect_value("fs",         80'(fs),         80'd15);
    read_register(5'd0,  data); expect_value("control",         80'(data), 80'h0);
    read_register(5'd1,  data); expect_value("ffe",             80'(data), 80'h00_1f_00);
    read_register(5'd3,  data); expect_value("level_code",      80'(data), 80'h1e_14_0a_00);
    read_register(5'd4,  data); expect_value("retimer_phase",   80'(data), 80'h2);
    read_register(5'd5,  data); expect_value("status",          80'(data), 80'h0);
    read_register(5'd15, data); expect_value("full_scale_code", 80'(data), 80'd15);
    read_register(5'd16, data); expect_value("swing_target",    80'(data), 80'd216);
    read_register(5'd17, data); expect_value("swing_timeout",   80'(data), 80'd4096);
    read_register(5'd18, data); expect_value("swing_step",      80'(data), 80'h0);
    for (int address = 0; address < 32; address++) begin
      read_register(5'(address), data);
      count_unknown("reg_rdata", 80'(data), 32);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_errors = %0d", reset_errors);
    $display("reset_test_done");
    $finish;
  end

endmodule
