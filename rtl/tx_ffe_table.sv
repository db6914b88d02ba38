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
  output logic         complete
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

  assign changed = {post, main, pre} != weights || level_codes != codes;

  // ----------------------------------------------------------------------------
  // Build, four load cycles an entry
  // ----------------------------------------------------------------------------
  // product, offset by 992 into 0..1984, floor(x / 62) as (x * 16913) >> 20
  // (exact over that range), then q and r. Each step has a cycle of its own,
  // so no path holds more than one small multiply or add.

  logic [3:0]         entry;
  logic [1:0]         step;
  logic signed [10:0] product;
  logic [10:0]        offset;
  logic [5:0]         quotient;
  logic signed [5:0]  weight;
  logic signed [5:0]  twice_level;

  always_comb begin
    logic [4:0] code;
    weight      = $signed(weights[6*(entry / 4) +: 6]);
    code        = codes[5*(entry % 4) +: 5];
    twice_level = $signed({code, 1'b0}) - 6'sd31;
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      weights <= {RESET_POST, RESET_MAIN, RESET_PRE};
      codes   <= RESET_CODES;
      entries <= RESET_TABLE;
      entry   <= '0;
      step    <= '0;
    end else if (changed) begin
      weights <= {post, main, pre};
      codes   <= level_codes;
      entry   <= '0;
      step    <= '0;
    end else if (!complete) begin
      step <= step + 2'd1;
      case (step)
        2'd0: product  <= 11'(weight) * 11'(twice_level);
        2'd1: offset   <= 11'(product + 11'sd992);
        2'd2: quotient <= 6'((26'(offset) * 26'd16913) >> 20);
        default: begin
          entries[12*entry +: 12] <= {6'(quotient - 6'd16), 6'(offset - 11'(62 * quotient))};
          entry                   <= entry + 4'd1;
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                   complete <= 1'b1;
    else if (changed)                             complete <= 1'b0;
    else if (step == 2'd3 && entry == 4'(ENTRIES - 1)) complete <= 1'b1;
  end

endmodule
