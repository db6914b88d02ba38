// ==============================================================================
// tx_gray_decode.sv  Gray-coded word to PAM4 levels
// ==============================================================================

// Symbol i is sent i-th and takes word[2i+1] as its MSB and word[2i] as its
// LSB. Pairs 00, 01, 11, 10 give levels 0, 1, 2, 3.
module tx_gray_decode (
  input  logic [63:0] word,
  output logic [63:0] levels
);

  always_comb begin
    for (int i = 0; i < 32; i++) begin
      levels[2*i+1] = word[2*i+1];
      levels[2*i]   = word[2*i+1] ^ word[2*i];
    end
  end

endmodule
