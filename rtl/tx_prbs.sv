// ==============================================================================
// tx_prbs.sv  PRBS7 and PRBS15 words, 64 bits a clock
// ==============================================================================

// Fibonacci LFSRs x^7 + x^6 + 1 and x^15 + x^14 + 1, seeded all ones. Bit n
// of the stream goes to word[2i+1] for n = 2i and to word[2i] for n = 2i+1,
// so each pair reads MSB first like a data word.
module tx_prbs (
  input  logic        clk,
  input  logic        run,
  input  logic        order15,
  output logic [63:0] word
);

  logic [6:0]  state7,  next7;
  logic [14:0] state15, next15;
  logic [63:0] bits7,   bits15;

  // 64 steps a clock
  always_comb begin
    next7  = state7;
    next15 = state15;
    for (int n = 0; n < 64; n++) begin
      bits7[n]  = next7[6] ^ next7[5];
      next7     = {next7[5:0], bits7[n]};
      bits15[n] = next15[14] ^ next15[13];
      next15    = {next15[13:0], bits15[n]};
    end
  end

  // run is low throughout reset, so it serves as the reset
  always_ff @(posedge clk) begin
    if (!run) begin
      state7  <= '1;
      state15 <= '1;
      word    <= '0;
    end else begin
      state7  <= next7;
      state15 <= next15;
      for (int i = 0; i < 32; i++) begin
        word[2*i+1] <= order15 ? bits15[2*i]   : bits7[2*i];
        word[2*i]   <= order15 ? bits15[2*i+1] : bits7[2*i+1];
      end
    end
  end

endmodule
