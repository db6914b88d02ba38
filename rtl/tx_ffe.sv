// ==============================================================================
// tx_ffe.sv  level map and three-tap FFE across word boundaries
// ==============================================================================

// With t = 2 * level_code - 31 the code of symbol n is
//   clip(floor((pre * t[n+1] + main * t[n] + post * t[n-1] + 992) / 62), 0, 31)
// Each tap product comes from the table as 62 q + r, so the code is
//   clip(sum q + 16 + [sum r >= 62] + [sum r >= 124], 0, 31)
// without a division. Sixteen lanes on the load clock take the two halves of
// a word in turn. A half leaves four load periods after its first sums, so
// the codes of a word reach the launch three words after its levels.
module tx_ffe (
  input  logic         word_clk,
  input  logic         clk,
  input  logic         first_half,
  input  logic [63:0]  levels,
  input  logic [143:0] table_entries,
  input  logic         table_complete,
  output logic [79:0]  codes
);

  localparam int LANES = 16;
  localparam int PRE   = 0;
  localparam int MAIN  = 1;
  localparam int POST  = 2;

  // ----------------------------------------------------------------------------
  // Words
  // ----------------------------------------------------------------------------
  // The pre-cursor of the last symbol needs the first symbol of the next word.

  logic [63:0] following;
  logic [63:0] current;
  logic [1:0]  preceding;

  always_ff @(posedge word_clk) begin
    following <= levels;
    current   <= following;
    preceding <= current[63:62];
  end

  // ----------------------------------------------------------------------------
  // Table, copied whole on a word edge
  // ----------------------------------------------------------------------------
  // first_half is low at the load edges that coincide with word edges, so
  // both halves of a word take one table. The load-clock table holds complete
  // only while no entry changes, and it holds its reset contents with complete
  // set throughout reset, so this copy needs no reset.

  logic [143:0] products;

  always_ff @(posedge clk) begin
    if (!first_half && table_complete) products <= table_entries;
  end

  function automatic logic [11:0] product(input logic [143:0] entries, input int term,
                                          input logic [1:0] level);
    product = entries[12*(4*term + int'(level)) +: 12];
  endfunction

  // ----------------------------------------------------------------------------
  // Half of the word and its neighbours
  // ----------------------------------------------------------------------------
  // The second half is taken at the word edge that ends the word's period in
  // current, while the word flops still hold it.

  logic [35:0] half;

  always_comb begin
    if (first_half) half = {current[33:32], current[31:0], preceding};
    else            half = {following[1:0], current[63:32], current[31:30]};
  end

  // ----------------------------------------------------------------------------
  // Sums of the tap products
  // ----------------------------------------------------------------------------
  // The remainders sum to at most 183, so the two carries are read from the
  // bits directly: >= 62 is bit 7, bit 6 or bits 5 to 1 all set, and >= 124
  // is bit 7 or bits 6 to 2 all set.

  logic signed [6:0] quotient_sum  [LANES];
  logic [7:0]        remainder_sum [LANES];

  always_ff @(posedge clk) begin
    for (int i = 0; i < LANES; i++) begin
      logic [11:0] pre_term, main_term, post_term;
      pre_term  = product(products, PRE,  half[2*(i+2) +: 2]);
      main_term = product(products, MAIN, half[2*(i+1) +: 2]);
      post_term = product(products, POST, half[2*i +: 2]);

      quotient_sum[i]  <= 7'($signed(pre_term[11:6])) + 7'($signed(main_term[11:6]))
                        + 7'($signed(post_term[11:6]));
      remainder_sum[i] <= 8'(pre_term[5:0]) + 8'(main_term[5:0]) + 8'(post_term[5:0]);
    end
  end

  // ----------------------------------------------------------------------------
  // Carries
  // ----------------------------------------------------------------------------

  logic signed [7:0] total [LANES];

  always_ff @(posedge clk) begin
    for (int i = 0; i < LANES; i++) begin
      logic [1:0] carries;
      carries  = 2'(remainder_sum[i][7] || remainder_sum[i][6] || &remainder_sum[i][5:1])
               + 2'(remainder_sum[i][7] || &remainder_sum[i][6:2]);
      total[i] <= 8'(quotient_sum[i]) + 8'($signed({1'b0, carries}));
    end
  end

  // ----------------------------------------------------------------------------
  // Rounding and saturation
  // ----------------------------------------------------------------------------
  // The code is clip(total + 16, 0, 31). total + 16 is total with bit 4
  // inverted wherever total lies in -16..15, which is where bits 7 to 4 agree.

  logic [79:0] rounded;

  always_ff @(posedge clk) begin
    for (int i = 0; i < LANES; i++) begin
      if (total[i][7:4] == 4'b0000 || total[i][7:4] == 4'b1111) rounded[5*i +: 5] <= {!total[i][4], total[i][3:0]};
      else if (total[i][7])                                     rounded[5*i +: 5] <= 5'd0;
      else                                                      rounded[5*i +: 5] <= 5'd31;
    end
  end

  // One more period brings each half to the launch in the period that the
  // word-wide FFE gave it.
  always_ff @(posedge clk) begin
    codes <= rounded;
  end

endmodule
