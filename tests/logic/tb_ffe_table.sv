// ==============================================================================
// tb_ffe_table.sv  every weight and level code through the FFE table
// ==============================================================================

`timescale 1ps / 1ps

module tb_ffe_table;

  logic         clk   = 1'b1;
  logic         rst_n = 1'b0;
  logic [5:0]   pre, main, post;
  logic [19:0]  level_codes;
  logic [143:0] entries;
  logic         complete;
  logic         pending;

  tx_ffe_table dut (.*);

  always #320 clk = !clk;

  int errors = 0;
  int builds = 0;

  // ----------------------------------------------------------------------------
  // Reference, 62 q + r with 0 <= r < 62
  // ----------------------------------------------------------------------------

  int weights [3];
  int codes [4];

  task automatic check_table;
    for (int tap = 0; tap < 3; tap++)
      for (int level = 0; level < 4; level++) begin
        int product, quotient, remainder;
        logic [11:0] found;
        product   = weights[tap] * (2 * codes[level] - 31);
        quotient  = (product + 992) / 62 - 16;
        remainder = product - 62 * quotient;
        found     = entries[12*(4*tap + level) +: 12];
        if ($signed(found[11:6]) != quotient || int'(found[5:0]) != remainder) begin
          errors++;
          if (errors <= 10)
            $display("weight %0d code %0d: q %0d r %0d, expected %0d %0d", weights[tap],
                     codes[level], $signed(found[11:6]), found[5:0], quotient, remainder);
        end
      end
    builds++;
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin
    pre         = 6'd0;
    main        = 6'd31;
    post        = 6'd0;
    level_codes = {5'd30, 5'd20, 5'd10, 5'd0};
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    if (!complete) errors++;
    weights[0] = 0;
    weights[1] = 31;
    weights[2] = 0;
    for (int level = 0; level < 4; level++) codes[level] = 10 * level;
    check_table();

    for (int weight = -32; weight < 32; weight++)
      for (int group = 0; group < 8; group++) begin
        weights[0] = weight;
        weights[1] = (weight + 21 + 32) % 64 - 32;
        weights[2] = (weight + 43 + 32) % 64 - 32;
        for (int level = 0; level < 4; level++) codes[level] = (4 * group + 7 * level + weight + 32) % 32;
        pre         = 6'(weights[0]);
        main        = 6'(weights[1]);
        post        = 6'(weights[2]);
        level_codes = {5'(codes[3]), 5'(codes[2]), 5'(codes[1]), 5'(codes[0])};
        for (int wait_cycles = 0; wait_cycles < 4 && complete; wait_cycles++) @(negedge clk);
        if (complete) errors++;
        for (int wait_cycles = 0; wait_cycles < 200 && !complete; wait_cycles++) @(negedge clk);
        check_table();
      end

    $display("builds = %0d", builds);
    $display("table_errors = %0d", errors);
    $display("table_test_done");
    $finish;
  end

endmodule
