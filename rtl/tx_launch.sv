// ==============================================================================
// tx_launch.sv  32:16 stage, transposition and launch banks
// ==============================================================================

module tx_launch (
  input  logic         clk,
  input  logic         bank_ck0,
  input  logic         bank_ck180,
  input  logic         rst_n,
  input  logic [79:0]  codes,
  input  logic         enable,
  input  logic [1:0]   override,
  input  logic [4:0]   hold_code,
  input  logic [1:0]   mark,
  input  logic [1:0]   phase,
  output logic [79:0]  launch
);

  localparam logic [1:0] OVERRIDE_HOLD = 2'd1;
  localparam logic [1:0] OVERRIDE_MARK = 2'd2;

  // ----------------------------------------------------------------------------
  // Codes of the period, training pattern after the FFE
  // ----------------------------------------------------------------------------

  logic [79:0] source;
  logic [79:0] period_codes;
  logic [19:0] last_group;

  always_comb begin
    for (int i = 0; i < 16; i++) begin
      case (override)
        OVERRIDE_HOLD: source[5*i +: 5] = hold_code;
        OVERRIDE_MARK: source[5*i +: 5] = (i / 4 == int'(mark)) ? 5'd1 : 5'd0;
        default:       source[5*i +: 5] = enable ? codes[5*i +: 5] : 5'd0;
      endcase
    end
  end

  // No reset: enable is low throughout reset, so source is zero
  always_ff @(posedge clk) begin
    period_codes <= source;
    last_group   <= period_codes[60 +: 20];
  end

  // ----------------------------------------------------------------------------
  // Transposition with the window shift
  // ----------------------------------------------------------------------------
  // Rank 2 of a stream k > s waits one clock period less than the others,
  // so those streams send the group of the window before.

  logic [79:0] bits;

  always_comb begin
    for (int column = 0; column < 5; column++) begin
      for (int stream = 0; stream < 4; stream++) begin
        for (int port = 0; port < 4; port++) begin
          logic [4:0] code;
          int         group;
          group = port - ((stream > int'(phase)) ? 1 : 0);
          code  = (group < 0) ? last_group[5*stream +: 5]
                              : period_codes[5*(4*group + stream) +: 5];
          bits[16*column + 4*stream + port] = code[4 - column];
        end
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Launch banks
  // ----------------------------------------------------------------------------
  // Inputs 0 and 1 are captured by the launch flops on ld180 and change here
  // on bank_ck0, a copy of ld0. Inputs 2 and 3 are captured on ld0, so they
  // are held one more half period and change on bank_ck180. The banks keep
  // their asynchronous reset because they drive the launch outputs. Each
  // bank releases it from a synchroniser on its own clock, because a release
  // from the load clock would reach the bank_ck180 flops in half a period.

  logic [1:0]  rise_reset, fall_reset;
  logic [79:0] bank_rise;
  logic [79:0] bank_fall;

  always_ff @(posedge bank_ck0 or negedge rst_n) begin
    if (!rst_n) rise_reset <= 2'b00;
    else        rise_reset <= {rise_reset[0], 1'b1};
  end

  always_ff @(posedge bank_ck180 or negedge rst_n) begin
    if (!rst_n) fall_reset <= 2'b00;
    else        fall_reset <= {fall_reset[0], 1'b1};
  end

  always_ff @(posedge bank_ck0 or negedge rise_reset[1]) begin
    if (!rise_reset[1]) bank_rise <= '0;
    else                bank_rise <= bits;
  end

  always_ff @(posedge bank_ck180 or negedge fall_reset[1]) begin
    if (!fall_reset[1]) bank_fall <= '0;
    else                bank_fall <= bank_rise;
  end

  always_comb begin
    for (int i = 0; i < 80; i++)
      launch[i] = (i % 4 < 2) ? bank_rise[i] : bank_fall[i];
  end

endmodule
