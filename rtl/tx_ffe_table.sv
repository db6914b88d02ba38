// ==============================================================================
// tx_ffe_table.sv  shadow table of FFE tap products
// ==============================================================================

// Entry 4 * tap + level holds weight * (2 * level_code - 31) as 62 q + r,
// with q in -16..16 and r in 0..61, taps ordered pre, main, post. A change of
// any weight or level code restarts the build from a snapshot of all seven, and
// complete rises only once every entry has been written, so the word domain
// never copies a half-built table.
module tx_ffe_table (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [5:0]   pre,
  input  logic [5:0]   main,
  input  logic [5:0]   post,
  input  logic [19:0]  level_codes,
  output logic [143:0] entries,
  output logic         complete,
  output logic         pending
);

  localparam int ENTRIES = 12;

  // Registers at reset: pre 0, main 31, post 0, codes 0, 10, 20, 30
  localparam logic [5:0]  RESET_PRE   = 6'd0;
  localparam logic [5:0]  RESET_MAIN  = 6'd31;
  localparam logic [5:0]  RESET_POST  = 6'd0;
  localparam logic [19:0] RESET_CODES = {5'd30, 5'd20, 5'd10, 5'd0};

  // ----------------------------------------------------------------------------
  // Entry arithmetic
  // ----------------------------------------------------------------------------

  function automatic logic [11:0] split(input int product);
    int quotient;
    quotient = (product + 992) / 62 - 16;
    split = {6'(quotient), 6'(product - 62 * quotient)};
  endfunction

  function automatic logic [143:0] reset_table();
    logic [17:0] weights;
    weights = {RESET_POST, RESET_MAIN, RESET_PRE};
    for (int tap = 0; tap < 3; tap++)
      for (int level = 0; level < 4; level++)
        reset_table[12*(4*tap + level) +: 12] =
          split(int'($signed(weights[6*tap +: 6])) * (2 * int'(RESET_CODES[5*level +: 5]) - 31));
  endfunction

  localparam logic [143:0] RESET_TABLE = reset_table();

  // ----------------------------------------------------------------------------
  // Snapshot and change detection
  // ----------------------------------------------------------------------------

  logic [17:0] weights;
  logic [19:0] codes;
  logic        changed;
  logic        stale;

  assign changed = {post, main, pre} != weights || level_codes != codes;
  assign pending = changed || stale || !complete;

  // The compare is registered, so a build starts one load cycle after the
  // write, and stale clears as the snapshot is taken. The snapshot and stale
  // reach the register read at once, so unlike the entries they take the
  // asynchronous reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      weights <= {RESET_POST, RESET_MAIN, RESET_PRE};
      codes   <= RESET_CODES;
      stale   <= 1'b0;
    end else begin
      stale <= !stale && changed;
      if (stale) begin
        weights <= {post, main, pre};
        codes   <= level_codes;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Build, ten load cycles an entry
  // ----------------------------------------------------------------------------
  // x = 992 + weight * (2 code - 31) is accumulated as 992 - 31 weight plus
  // the weight shifted by one more place for each bit of the code, then
  // q + 16 = floor(x / 62) = (x * 16913) >> 20 (exact for x in 0..1984) in two
  // adds, and r = x - 62 (q + 16) = x + 2 (q + 16) modulo 64. Every step is one
  // small add from registers, because a 6 x 6 product alone takes 0.8 ns at
  // the slow corner.

  localparam int STEPS = 10;

  logic [3:0]        entry;
  logic [3:0]        step;
  logic signed [5:0] weight;
  logic [4:0]        code;
  logic [10:0]       addend;
  logic [10:0]       total;
  logic [15:0]       times_33;
  logic [15:0]       times_17;
  logic [5:0]        quotient;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      entries <= RESET_TABLE;
      entry   <= '0;
      step    <= '0;
    end else if (stale) begin
      entry   <= '0;
      step    <= '0;
    end else if (!complete) begin
      step <= (step == 4'(STEPS - 1)) ? 4'd0 : step + 4'd1;
      case (step)
        4'd0: begin
          weight <= $signed(weights[6*(entry / 4) +: 6]);
          code   <= codes[5*(entry % 4) +: 5];
        end
        4'd1: begin
          total  <= {6'd31 - weight, 5'd0} + 11'(weight);
          addend <= 11'(weight) << 1;
        end
        4'd2, 4'd3, 4'd4, 4'd5, 4'd6: begin
          if (code[0]) total <= total + addend;
          addend <= addend << 1;
          code   <= code >> 1;
        end
        4'd7: begin
          times_33 <= 16'(total) + {total, 5'd0};
          times_17 <= 16'(total) + {total, 4'd0};
        end
        4'd8: quotient <= 6'(({times_33, 9'd0} + 26'(times_17)) >> 20);
        default: begin
          entries[12*entry +: 12] <= {quotient - 6'd16, total[5:0] + {quotient[4:0], 1'b0}};
          entry                   <= entry + 4'd1;
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                                complete <= 1'b1;
    else if (stale)                                            complete <= 1'b0;
    else if (step == 4'(STEPS - 1) && entry == 4'(ENTRIES - 1)) complete <= 1'b1;
  end

endmodule
