// ==============================================================================
// tx_ffe.sv  level map and three-tap FFE across word boundaries
// ==============================================================================

// With t = 2 * level_code - 31 the code of symbol n is
//   clip(floor((pre * t[n+1] + main * t[n] + post * t[n-1] + 992) / 62), 0, 31)
// Each tap product comes from the table as 62 q + r, so the code is
//   clip(sum q + 16 + [sum r >= 62] + [sum r >= 124], 0, 31)
// without a division. Sixteen lanes on the load clock take the two halves of
// a word in turn, each over five load stages, so the codes of a word reach
// the launch three words after its levels, as from a word-wide FFE.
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

  logic [63:0] following;
  logic [63:0] current;

  always_ff @(posedge word_clk) begin
    following <= levels;
    current   <= following;
  end

  // ----------------------------------------------------------------------------
  // Table, copied whole on a word edge
  // ----------------------------------------------------------------------------
  // first_half is low at the load edges that coincide with word edges. The
  // load-clock table holds complete only while no entry changes, and it
  // holds its reset contents with complete set throughout reset, so this
  // copy needs no reset.

  logic [143:0] products;

  always_ff @(posedge clk) begin
    if (!first_half && table_complete) products <= table_entries;
  end

  function automatic logic [11:0] product(input logic [143:0] entries, input int term,
                                          input logic [1:0] level);
    product = entries[12*(4*term + int'(level)) +: 12];
  endfunction

  // ----------------------------------------------------------------------------
  // Half of the word with its neighbours
  // ----------------------------------------------------------------------------
  // The first half is taken from following at the word edge that moves it
  // on, the second half from current in the middle of the next word. The
  // pre-cursor of symbol 31 needs symbol 0 of the word after.

  logic [35:0] half;

  always_ff @(posedge clk) begin
    if (!first_half) half <= {following[33:0], current[63:62]};
    else             half <= {following[1:0], current[63:30]};
  end

  // ----------------------------------------------------------------------------
  // Tap products, compressed
  // ----------------------------------------------------------------------------
  // One carry-save stage of three terms leaves the adds to the next cycle.

  logic [6:0] quotient_save  [LANES];
  logic [6:0] quotient_carry [LANES];
  logic [7:0] remainder_save  [LANES];
  logic [7:0] remainder_carry [LANES];

  always_ff @(posedge clk) begin
    for (int i = 0; i < LANES; i++) begin
      logic [11:0] pre_term, main_term, post_term;
      logic [6:0]  pre_q, main_q, post_q;
      logic [7:0]  pre_r, main_r, post_r;
      pre_term  = product(products, PRE,  half[2*(i+2) +: 2]);
      main_term = product(products, MAIN, half[2*(i+1) +: 2]);
      post_term = product(products, POST, half[2*i +: 2]);
      pre_q  = 7'($signed(pre_term[11:6]));
      main_q = 7'($signed(main_term[11:6]));
      post_q = 7'($signed(post_term[11:6]));
      pre_r  = 8'(pre_term[5:0]);
      main_r = 8'(main_term[5:0]);
      post_r = 8'(post_term[5:0]);

      quotient_save[i]   <= pre_q ^ main_q ^ post_q;
      quotient_carry[i]  <= 7'({(pre_q & main_q) | (pre_q & post_q) | (main_q & post_q), 1'b0});
      remainder_save[i]  <= pre_r ^ main_r ^ post_r;
      remainder_carry[i] <= 8'({(pre_r & main_r) | (pre_r & post_r) | (main_r & post_r), 1'b0});
    end
  end

  // ----------------------------------------------------------------------------
  // Sums and carries
  // ----------------------------------------------------------------------------
  // The remainders sum to at most 183, so the two carries are read from the
  // bits directly: >= 62 is bit 7, bit 6 or bits 5 to 1 all set, and >= 124
  // is bit 7 or bits 6 to 2 all set.

  logic signed [6:0] quotient_sum [LANES];
  logic [1:0]        carries      [LANES];

  always_ff @(posedge clk) begin
    for (int i = 0; i < LANES; i++) begin
      logic [7:0] remainder_sum;
      quotient_sum[i] <= quotient_save[i] + quotient_carry[i];
      remainder_sum    = remainder_save[i] + remainder_carry[i];
      carries[i]      <= 2'(remainder_sum[7] || remainder_sum[6] || &remainder_sum[5:1])
                       + 2'(remainder_sum[7] || &remainder_sum[6:2]);
    end
  end

  // ----------------------------------------------------------------------------
  // Rounding and saturation
  // ----------------------------------------------------------------------------
  // With v = sum q + carries the code is clip(v + 16, 0, 31). v + 16 is v with
  // bit 4 inverted wherever v lies in -16..15, which is where bits 7 to 4 agree.

  logic [79:0] rounded;

  always_ff @(posedge clk) begin
    for (int i = 0; i < LANES; i++) begin
      logic signed [7:0] total;
      total = 8'(quotient_sum[i]) + 8'($signed({1'b0, carries[i]}));
      if (total[7:4] == 4'b0000 || total[7:4] == 4'b1111) rounded[5*i +: 5] <= {!total[4], total[3:0]};
      else if (total[7])                                   rounded[5*i +: 5] <= 5'd0;
      else                                                 rounded[5*i +: 5] <= 5'd31;
    end
  end

  // One more period brings each half to the launch in the period that a
  // word-wide FFE gave it.
  always_ff @(posedge clk) begin
    codes <= rounded;
  end

endmodule
