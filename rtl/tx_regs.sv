// ==============================================================================
// tx_regs.sv  register file and FFE preset table
// ==============================================================================

module tx_regs (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [4:0]         bus_addr,
  input  logic [31:0]        bus_wdata,
  input  logic               bus_we,
  output logic [31:0]        rdata,
  input  logic               busy,
  input  logic               table_pending,
  input  logic [9:0]         status,
  input  logic [3:0]         pass_mask,
  input  logic signed [12:0] full_scale,
  input  logic signed [17:0] ratio_num,
  input  logic signed [13:0] ratio_den,
  input  logic signed [10:0] swing_first,
  input  logic signed [10:0] swing_last,
  input  logic               phase_load,
  input  logic [1:0]         phase_found,
  input  logic               codes_load,
  input  logic [19:0]        codes_found,
  input  logic               fs_load,
  input  logic [4:0]         fs_found,
  output logic               enable,
  output logic [1:0]         source,
  output logic               start,
  output logic [5:0]         pre,
  output logic [5:0]         main,
  output logic [5:0]         post,
  output logic [19:0]        level_codes,
  output logic [1:0]         retimer_phase,
  output logic [31:0]        phase_margin,
  output logic [7:0]         readback_window,
  output logic [7:0]         bias_tap,
  output logic [4:0]         full_scale_code,
  output logic [9:0]         swing_target,
  output logic [10:0]        full_scale_min,
  output logic [10:0]        full_scale_max,
  output logic [15:0]        bias_timeout,
  output logic [15:0]        swing_timeout,
  output logic [15:0]        train_timeout,
  output logic [15:0]        trim_timeout
);

  // ----------------------------------------------------------------------------
  // Address map
  // ----------------------------------------------------------------------------

  localparam logic [4:0] CONTROL           = 5'd0;
  localparam logic [4:0] FFE               = 5'd1;
  localparam logic [4:0] FFE_PRESET        = 5'd2;
  localparam logic [4:0] LEVEL_CODE        = 5'd3;
  localparam logic [4:0] RETIMER_PHASE     = 5'd4;
  localparam logic [4:0] STATUS            = 5'd5;
  localparam logic [4:0] PHASE_MARGIN      = 5'd6;
  localparam logic [4:0] READBACK_WINDOW   = 5'd7;
  localparam logic [4:0] BIAS_TAP          = 5'd8;
  localparam logic [4:0] FULL_SCALE_WINDOW = 5'd9;
  localparam logic [4:0] TIMEOUT           = 5'd10;
  localparam logic [4:0] TRIM_TIMEOUT      = 5'd11;
  localparam logic [4:0] TRAIN_RESULT      = 5'd12;
  localparam logic [4:0] FULL_SCALE        = 5'd13;
  localparam logic [4:0] RATIO             = 5'd14;
  localparam logic [4:0] FULL_SCALE_CODE   = 5'd15;
  localparam logic [4:0] SWING_TARGET      = 5'd16;
  localparam logic [4:0] SWING_TIMEOUT     = 5'd17;
  localparam logic [4:0] SWING_STEP        = 5'd18;   // first reading [10:0], last [26:16]

  // 2 x 108 ladder steps, the far end's 0.40 Vppd x VDD / 0.70 V over 16 of 62 units
  localparam logic [9:0] SWING_TARGET_RESET = 10'd216;

  // ----------------------------------------------------------------------------
  // Host bus
  // ----------------------------------------------------------------------------
  // The host's address, data and write enable are taken into flops first, so
  // a write lands one load edge later and a read returns two edges after its
  // address, and no path runs from the host's flops through the decode.

  logic [4:0]  addr;
  logic [31:0] wdata;
  logic        we;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) we <= 1'b0;
    else        we <= bus_we;
  end

  always_ff @(posedge clk) begin
    addr  <= bus_addr;
    wdata <= bus_wdata;
  end

  // ----------------------------------------------------------------------------
  // FFE presets
  // ----------------------------------------------------------------------------
  // Index = 4 * pre step + post step, |pre| + main + |post| = 31.

  function automatic logic [17:0] preset(input logic [3:0] index);
    case (index)                     //  pre     main    post
      4'd0:    preset = {6'sd0,  6'sd31, 6'sd0};
      4'd1:    preset = {6'sd0,  6'sd28, -6'sd3};
      4'd2:    preset = {6'sd0,  6'sd25, -6'sd6};
      4'd3:    preset = {6'sd0,  6'sd22, -6'sd9};
      4'd4:    preset = {-6'sd1, 6'sd30, 6'sd0};
      4'd5:    preset = {-6'sd1, 6'sd27, -6'sd3};
      4'd6:    preset = {-6'sd1, 6'sd24, -6'sd6};
      4'd7:    preset = {-6'sd1, 6'sd21, -6'sd9};
      4'd8:    preset = {-6'sd2, 6'sd29, 6'sd0};
      4'd9:    preset = {-6'sd2, 6'sd26, -6'sd3};
      4'd10:   preset = {-6'sd2, 6'sd23, -6'sd6};
      4'd11:   preset = {-6'sd2, 6'sd20, -6'sd9};
      4'd12:   preset = {-6'sd3, 6'sd28, 6'sd0};
      4'd13:   preset = {-6'sd3, 6'sd25, -6'sd3};
      4'd14:   preset = {-6'sd3, 6'sd22, -6'sd6};
      default: preset = {-6'sd3, 6'sd19, -6'sd9};
    endcase
  endfunction

  // ----------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------

  logic [3:0]  preset_index;
  logic [17:0] preset_taps;

  assign preset_taps = preset(wdata[3:0]);
  assign start       = we && addr == CONTROL && wdata[3] && wdata[0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b0;
      source          <= 2'd0;
      pre             <= 6'd0;
      main            <= 6'd31;
      post            <= 6'd0;
      preset_index    <= 4'd0;
      level_codes     <= {5'd30, 5'd20, 5'd10, 5'd0};
      retimer_phase   <= 2'd2;
      phase_margin    <= '0;
      readback_window <= 8'b01_01_01_01;  // windows 1, 1, 1, 1: the clock-path runs at every corner
      bias_tap        <= 8'd154;
      full_scale_code <= 5'd15;
      swing_target    <= SWING_TARGET_RESET;
      swing_timeout   <= 16'd4096;   // three readings take about 2254 periods
      full_scale_min  <= 11'd575;
      full_scale_max  <= 11'd1054;
      bias_timeout    <= 16'd4096;
      train_timeout   <= 16'd1024;
      trim_timeout    <= 16'd56320;  // 20 points 4980, search 39265, 27% margin
    end else begin
      if (we) begin
        case (addr)
          CONTROL: begin
            enable <= wdata[0];
            source <= wdata[2:1];
          end
          FFE: begin
            pre  <= wdata[5:0];
            main <= wdata[13:8];
            post <= wdata[21:16];
          end
          FFE_PRESET: begin
            preset_index <= wdata[3:0];
            {pre, main, post} <= preset_taps;
          end
          LEVEL_CODE:        level_codes <= {wdata[28:24], wdata[20:16], wdata[12:8], wdata[4:0]};
          RETIMER_PHASE:     retimer_phase <= wdata[1:0];
          PHASE_MARGIN:      phase_margin <= wdata;
          READBACK_WINDOW:   readback_window <= wdata[7:0];
          BIAS_TAP:          bias_tap <= wdata[7:0];
          FULL_SCALE_WINDOW: {full_scale_max, full_scale_min} <= {wdata[26:16], wdata[10:0]};
          TIMEOUT:           {train_timeout, bias_timeout} <= wdata;
          TRIM_TIMEOUT:      trim_timeout <= wdata[15:0];
          FULL_SCALE_CODE:   full_scale_code <= wdata[4:0];
          SWING_TARGET:      swing_target <= wdata[9:0];
          SWING_TIMEOUT:     swing_timeout <= wdata[15:0];
          default: ;
        endcase
      end

      // results of the sequence
      if (phase_load) retimer_phase <= phase_found;
      if (codes_load) level_codes <= codes_found;
      if (fs_load)    full_scale_code <= fs_found;
    end
  end

  // ----------------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------------

  logic [31:0] read_value;

  always_comb begin
    case (addr)
      CONTROL:           read_value = {26'd0, table_pending, busy || codes_load, 1'b0, source, enable};
      FFE:               read_value = {10'd0, post, 2'd0, main, 2'd0, pre};
      FFE_PRESET:        read_value = {28'd0, preset_index};
      LEVEL_CODE:        read_value = {3'd0, level_codes[19:15], 3'd0, level_codes[14:10],
                                       3'd0, level_codes[9:5],   3'd0, level_codes[4:0]};
      RETIMER_PHASE:     read_value = {30'd0, retimer_phase};
      STATUS:            read_value = {22'd0, status};
      PHASE_MARGIN:      read_value = phase_margin;
      READBACK_WINDOW:   read_value = {24'd0, readback_window};
      BIAS_TAP:          read_value = {24'd0, bias_tap};
      FULL_SCALE_WINDOW: read_value = {5'd0, full_scale_max, 5'd0, full_scale_min};
      TIMEOUT:           read_value = {train_timeout, bias_timeout};
      TRIM_TIMEOUT:      read_value = {16'd0, trim_timeout};
      TRAIN_RESULT:      read_value = {28'd0, pass_mask};
      FULL_SCALE:        read_value = 32'(full_scale);
      RATIO:             read_value = {ratio_den, ratio_num};
      FULL_SCALE_CODE:   read_value = {27'd0, full_scale_code};
      SWING_TARGET:      read_value = {22'd0, swing_target};
      SWING_TIMEOUT:     read_value = {16'd0, swing_timeout};
      SWING_STEP:        read_value = {5'd0, swing_last, 5'd0, swing_first};
      default:           read_value = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= '0;
    else        rdata <= read_value;
  end

endmodule
