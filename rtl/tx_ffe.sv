// ==============================================================================
// tx_ffe.sv  level map and three-tap FFE across word boundaries
// ==============================================================================

// With t = 2 * level_code - 31 the code of symbol n is
//   clip(floor((pre * t[n+1] + main * t[n] + post * t[n-1] + 992) / 62), 0, 31)
// The pre-cursor needs the first symbol of the next word, so the output
// trails the input by two words.
module tx_ffe (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [63:0]  levels,
  input  logic [19:0]  level_codes,
  input  logic [5:0]   pre,
  input  logic [5:0]   main,
  input  logic [5:0]   post,
  output logic [159:0] codes
);

  localparam int SYMBOLS = 32;

  // ----------------------------------------------------------------------------
  // Level map
  // ----------------------------------------------------------------------------

  logic [6*SYMBOLS-1:0] mapped;

  always_comb begin
    for (int i = 0; i < SYMBOLS; i++) begin
      logic [4:0] code;
      code = level_codes[5*levels[2*i +: 2] +: 5];
      mapped[6*i +: 6] = {code, 1'b0} - 6'd31;
    end
  end

  // ----------------------------------------------------------------------------
  // Word pipeline
  // ----------------------------------------------------------------------------

  logic [6*SYMBOLS-1:0] following;
  logic [6*SYMBOLS-1:0] current;
  logic [5:0]           preceding;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      following <= '0;
      current   <= '0;
      preceding <= '0;
    end else begin
      following <= mapped;
      current   <= following;
      preceding <= current[6*(SYMBOLS-1) +: 6];
    end
  end

  // ----------------------------------------------------------------------------
  // Taps, rounding and saturation
  // ----------------------------------------------------------------------------

  function automatic logic [4:0] round_code(input logic signed [13:0] total);
    logic signed [13:0] shifted;
    shifted = total + 14'sd992;
    // floor(x / 62) as (x * 16913) >> 20 is exact for 0 <= x < 1984
    if (shifted < 0)
      round_code = 5'd0;
    else if (shifted >= 14'sd1984)
      round_code = 5'd31;
    else
      round_code = 5'((25'(shifted[10:0]) * 25'd16913) >> 20);
  endfunction

  logic [159:0] equalised;

  always_comb begin
    for (int i = 0; i < SYMBOLS; i++) begin
      logic signed [5:0]  earlier, here, later;
      logic signed [13:0] total;
      here    = current[6*i +: 6];
      earlier = (i == 0)           ? preceding      : current[6*(i-1) +: 6];
      later   = (i == SYMBOLS - 1) ? following[5:0] : current[6*(i+1) +: 6];
      total   = 14'($signed(pre))  * 14'(later)
              + 14'($signed(main)) * 14'(here)
              + 14'($signed(post)) * 14'(earlier);
      equalised[5*i +: 5] = round_code(total);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) codes <= '0;
    else        codes <= equalised;
  end

endmodule
