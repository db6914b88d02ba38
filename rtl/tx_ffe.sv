// ==============================================================================
// tx_ffe.sv  level map and three-tap FFE across word boundaries
// ==============================================================================

// With t = 2 * level_code - 31 the code of symbol n is
//   clip(floor((pre * t[n+1] + main * t[n] + post * t[n-1] + 992) / 62), 0, 31)
// Each tap product comes from the table as 62 q + r, so the code is
//   clip(sum q + 16 + [sum r >= 62] + [sum r >= 124], 0, 31)
// without a division. The pre-cursor needs the first symbol of the next word,
// and the sums take a word cycle of their own, so the output trails the input
// by three words.
module tx_ffe (
  input  logic         clk,
  input  logic [63:0]  levels,
  input  logic [143:0] table_entries,
  input  logic         table_complete,
  output logic [159:0] codes
);

  localparam int SYMBOLS = 32;
  localparam int PRE     = 0;
  localparam int MAIN    = 1;
  localparam int POST    = 2;

  // ----------------------------------------------------------------------------
  // Table, copied whole on a word edge
  // ----------------------------------------------------------------------------
  // The load-clock table holds complete only while no entry changes, so every
  // copy is one consistent table. No reset is needed: the table holds its
  // reset contents with complete set throughout reset.

  logic [143:0] products;

  always_ff @(posedge clk) begin
    if (table_complete) products <= table_entries;
  end

  function automatic logic [11:0] product(input logic [143:0] entries, input int term,
                                          input logic [1:0] level);
    product = entries[12*(4*term + int'(level)) +: 12];
  endfunction

  // ----------------------------------------------------------------------------
  // Word pipeline
  // ----------------------------------------------------------------------------

  logic [63:0] following;
  logic [63:0] current;
  logic [1:0]  preceding;

  always_ff @(posedge clk) begin
    following <= levels;
    current   <= following;
    preceding <= current[63:62];
  end

  // ----------------------------------------------------------------------------
  // Sums of the tap products
  // ----------------------------------------------------------------------------
  // The remainders sum to at most 183, so the two carries are read from the
  // bits directly: >= 62 is bit 7, bit 6 or bits 5 to 1 all set, and >= 124
  // is bit 7 or bits 6 to 2 all set.

  logic signed [6:0] quotient_sum [SYMBOLS];
  logic [1:0]        carries      [SYMBOLS];

  always_ff @(posedge clk) begin
    for (int i = 0; i < SYMBOLS; i++) begin
      logic [1:0]  earlier, here, later;
      logic [11:0] pre_term, main_term, post_term;
      logic [7:0]  remainder_sum;
      here      = current[2*i +: 2];
      earlier   = (i == 0)           ? preceding      : current[2*(i-1) +: 2];
      later     = (i == SYMBOLS - 1) ? following[1:0] : current[2*(i+1) +: 2];
      pre_term  = product(products, PRE, later);
      main_term = product(products, MAIN, here);
      post_term = product(products, POST, earlier);

      quotient_sum[i] <= 7'($signed(pre_term[11:6])) + 7'($signed(main_term[11:6]))
                       + 7'($signed(post_term[11:6]));
      remainder_sum    = 8'(pre_term[5:0]) + 8'(main_term[5:0]) + 8'(post_term[5:0]);
      carries[i]      <= 2'(remainder_sum[7] || remainder_sum[6] || &remainder_sum[5:1])
                       + 2'(remainder_sum[7] || &remainder_sum[6:2]);
    end
  end

  // ----------------------------------------------------------------------------
  // Rounding and saturation
  // ----------------------------------------------------------------------------
  // With v = sum q + carries the code is clip(v + 16, 0, 31). v + 16 is v with
  // bit 4 inverted wherever v lies in -16..15, which is where bits 7 to 4 agree.

  always_ff @(posedge clk) begin
    for (int i = 0; i < SYMBOLS; i++) begin
      logic signed [7:0] total;
      total = 8'(quotient_sum[i]) + 8'($signed({1'b0, carries[i]}));
      if (total[7:4] == 4'b0000 || total[7:4] == 4'b1111) codes[5*i +: 5] <= {!total[4], total[3:0]};
      else if (total[7])                                   codes[5*i +: 5] <= 5'd0;
      else                                                 codes[5*i +: 5] <= 5'd31;
    end
  end

endmodule
