// ==============================================================================
// tx_logic.sv  transmitter logic top
// ==============================================================================

module tx_logic (
  input  logic        word_clk,
  input  logic        load_clk,
  input  logic        bank_ck0,
  input  logic        bank_ck180,
  input  logic        rst_n,
  input  logic [4:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  output logic [31:0] reg_rdata,
  input  logic [63:0] word,
  output logic [79:0] launch,
  output logic [1:0]  s,
  output logic [3:0]  lat,
  output logic [7:0]  tap,
  output logic        swap,
  output logic        comp_en,
  output logic        comp_clock,
  output logic        sense_sel,
  output logic [4:0]  fs,
  input  logic [3:0]  rb,
  input  logic        decision
);

  localparam logic [1:0] SOURCE_PRBS7  = 2'd1;
  localparam logic [1:0] SOURCE_PRBS15 = 2'd2;

  // ----------------------------------------------------------------------------
  // Reset synchroniser
  // ----------------------------------------------------------------------------
  // rst_n asserts every flop at once and is released two load edges later
  // from a flop, so the reset tree has a whole load cycle and rst_n itself
  // needs no timing. The launch banks have synchronisers of their own.

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge load_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // ----------------------------------------------------------------------------
  // Registers and sequencer
  // ----------------------------------------------------------------------------

  logic               enable, start, busy;
  logic [1:0]         source;
  logic [5:0]         pre, main, post;
  logic [19:0]        level_codes;
  logic [1:0]         retimer_phase;
  logic [31:0]        phase_margin;
  logic [7:0]         readback_window, bias_tap;
  logic [9:0]         status;
  logic [4:0]         full_scale_code, fs_code;
  logic [9:0]         swing_target;
  logic               fs_override, fs_load;
  logic signed [10:0] swing_first, swing_last;
  logic [10:0]        full_scale_min, full_scale_max;
  logic [15:0]        bias_timeout, swing_timeout, train_timeout, trim_timeout;
  logic [3:0]         pass_mask;
  logic signed [12:0] full_scale;
  logic signed [17:0] ratio_num;
  logic signed [13:0] ratio_den;
  logic               phase_load, codes_load;
  logic [1:0]         phase_found;
  logic [19:0]        codes_found;
  logic [1:0]         override, mark, train_phase;
  logic [4:0]         hold_code;
  logic               phase_override;
  logic [143:0]       table_entries;
  logic               table_complete;
  logic               table_pending;

  tx_regs regs (
    .clk             (load_clk),
    .rst_n           (reset_n),
    .bus_addr        (reg_addr),
    .bus_wdata       (reg_wdata),
    .bus_we          (reg_we),
    .rdata           (reg_rdata),
    .busy            (busy),
    .table_pending   (table_pending),
    .status          (status),
    .pass_mask       (pass_mask),
    .full_scale      (full_scale),
    .ratio_num       (ratio_num),
    .ratio_den       (ratio_den),
    .swing_first     (swing_first),
    .swing_last      (swing_last),
    .phase_load      (phase_load),
    .phase_found     (phase_found),
    .codes_load      (codes_load),
    .codes_found     (codes_found),
    .fs_load         (fs_load),
    .fs_found        (fs_code),
    .enable          (enable),
    .source          (source),
    .start           (start),
    .pre             (pre),
    .main            (main),
    .post            (post),
    .level_codes     (level_codes),
    .retimer_phase   (retimer_phase),
    .phase_margin    (phase_margin),
    .readback_window (readback_window),
    .bias_tap        (bias_tap),
    .full_scale_code (full_scale_code),
    .swing_target    (swing_target),
    .full_scale_min  (full_scale_min),
    .full_scale_max  (full_scale_max),
    .bias_timeout    (bias_timeout),
    .swing_timeout   (swing_timeout),
    .train_timeout   (train_timeout),
    .trim_timeout    (trim_timeout)
  );

  // The readback flops change rb 160 ps before the next load edge, less
  // their clock-to-output, so rb goes straight into flops.
  logic [3:0] rb_held;

  always_ff @(posedge load_clk) rb_held <= rb;

  tx_sequencer sequencer (
    .clk             (load_clk),
    .rst_n           (reset_n),
    .start           (start),
    .rb              (rb_held),
    .decision        (decision),
    .bias_tap        (bias_tap),
    .full_scale_code (full_scale_code),
    .swing_target    (swing_target),
    .full_scale_min  (full_scale_min),
    .full_scale_max  (full_scale_max),
    .bias_timeout    (bias_timeout),
    .swing_timeout   (swing_timeout),
    .train_timeout   (train_timeout),
    .trim_timeout    (trim_timeout),
    .phase_margin    (phase_margin),
    .readback_window (readback_window),
    .busy            (busy),
    .override        (override),
    .hold_code       (hold_code),
    .fs_override     (fs_override),
    .fs_code         (fs_code),
    .fs_load         (fs_load),
    .mark            (mark),
    .phase_override  (phase_override),
    .train_phase     (train_phase),
    .phase_load      (phase_load),
    .phase_found     (phase_found),
    .codes_load      (codes_load),
    .codes_found     (codes_found),
    .tap             (tap),
    .swap            (swap),
    .comp_en         (comp_en),
    .comp_clock      (comp_clock),
    .sense_sel       (sense_sel),
    .status          (status),
    .swing_first     (swing_first),
    .swing_last      (swing_last),
    .pass_mask       (pass_mask),
    .full_scale      (full_scale),
    .ratio_num       (ratio_num),
    .ratio_den       (ratio_den)
  );

  // ----------------------------------------------------------------------------
  // FFE table, built on the load clock
  // ----------------------------------------------------------------------------

  tx_ffe_table ffe_table (
    .clk         (load_clk),
    .rst_n       (reset_n),
    .pre         (pre),
    .main        (main),
    .post        (post),
    .level_codes (level_codes),
    .entries     (table_entries),
    .complete    (table_complete),
    .pending     (table_pending)
  );

  // ----------------------------------------------------------------------------
  // Word clock domain
  // ----------------------------------------------------------------------------
  // Both clocks come from the one divider, so enable and source are taken
  // into word-clock flops without a synchroniser. They come from flops of
  // their own because the load clock's tree is deeper than the word clock's
  // and leaves a load-to-word transfer less than its 640 ps. The data path
  // has no reset: enable is low throughout reset, which zeroes the words and
  // holds the launch banks at zero.

  logic         word_toggle;
  logic         word_enable;
  logic [1:0]   word_source;
  logic [63:0]  data_word, prbs_word, symbols;
  logic [63:0]  levels;
  logic         prbs_run;

  assign prbs_run = word_enable && (word_source == SOURCE_PRBS7 || word_source == SOURCE_PRBS15);

  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      word_toggle <= 1'b0;
      word_enable <= 1'b0;
      word_source <= 2'd0;
    end else begin
      word_toggle <= !word_toggle;
      word_enable <= enable;
      word_source <= source;
    end
  end

  always_ff @(posedge word_clk) begin
    data_word <= word_enable ? word : 64'd0;
  end

  tx_prbs prbs (
    .clk     (word_clk),
    .run     (prbs_run),
    .order15 (word_source == SOURCE_PRBS15),
    .word    (prbs_word)
  );

  assign symbols = prbs_run ? prbs_word : data_word;

  tx_gray_decode gray (
    .word   (symbols),
    .levels (levels)
  );

  // ----------------------------------------------------------------------------
  // Load clock domain
  // ----------------------------------------------------------------------------
  // word_clk rises with every other load edge. The toggle seen at the last
  // load edge differs from the live one only in the first load period of a
  // word, so the half that the next load edge takes is known without
  // sampling the word clock itself.

  logic         toggle_seen;
  logic         first_half;
  logic [79:0]  half_codes;

  assign first_half = word_toggle ^ toggle_seen;

  always_ff @(posedge load_clk or negedge reset_n) begin
    if (!reset_n) toggle_seen <= 1'b0;
    else          toggle_seen <= word_toggle;
  end

  tx_ffe ffe (
    .word_clk       (word_clk),
    .clk            (load_clk),
    .first_half     (first_half),
    .levels         (levels),
    .table_entries  (table_entries),
    .table_complete (table_complete),
    .codes          (half_codes)
  );

  // s, lat and fs leave the logic from flops, one load cycle after the
  // sequencer's state. The transposition's window shift hangs on s, and the
  // launch stage takes the same registered s, so its shift follows the phase
  // select exactly. The swing step lets the bias settle 256 load periods at
  // each code, so the extra cycle of fs costs it nothing.

  logic [1:0] phase_next;

  assign phase_next = phase_override ? train_phase : retimer_phase;

  always_ff @(posedge load_clk or negedge reset_n) begin
    if (!reset_n) begin
      s   <= 2'd2;
      lat <= 4'b0110;
      fs  <= 5'd15;
    end else begin
      s  <= phase_next;
      fs <= fs_override ? fs_code : full_scale_code;
      // Streams whose rank 2 follows ckr by a quarter or half period go
      // through the latch. The phase select's own delay leaves the
      // half-period transfer without setup at slow.
      for (int k = 0; k < 4; k++)
        lat[k] <= (2'(k + 1) == phase_next) || (2'(k) == phase_next);
    end
  end

  tx_launch launcher (
    .clk         (load_clk),
    .bank_ck0    (bank_ck0),
    .bank_ck180  (bank_ck180),
    .rst_n       (rst_n),
    .codes       (half_codes),
    .enable      (enable),
    .override    (override),
    .hold_code   (hold_code),
    .mark        (mark),
    .phase       (s),
    .launch      (launch)
  );

endmodule
