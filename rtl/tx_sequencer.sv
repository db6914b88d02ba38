// ==============================================================================
// tx_sequencer.sv  bias check, swing trim, phase training and level trim
// ==============================================================================

module tx_sequencer #(
  parameter int SETTLE_CYCLES      = 32,
  parameter int CODE_SETTLE_CYCLES = 256,
  parameter int DECISION_CYCLES    = 12,
  parameter int MARK_PERIODS       = 16,
  parameter int MARK_DISCARD       = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [3:0]  rb,
  input  logic        decision,
  input  logic [7:0]  bias_tap,
  input  logic [4:0]  full_scale_code,
  input  logic [9:0]  swing_target,
  input  logic [10:0] full_scale_min,
  input  logic [10:0] full_scale_max,
  input  logic [15:0] bias_timeout,
  input  logic [15:0] swing_timeout,
  input  logic [15:0] train_timeout,
  input  logic [15:0] trim_timeout,
  input  logic [31:0] phase_margin,
  input  logic [7:0]  readback_window,
  output logic        busy,
  output logic [1:0]  override,
  output logic [4:0]  hold_code,
  output logic        fs_override,
  output logic [4:0]  fs_code,
  output logic        fs_load,
  output logic [1:0]  mark,
  output logic        phase_override,
  output logic [1:0]  train_phase,
  output logic        phase_load,
  output logic [1:0]  phase_found,
  output logic        codes_load,
  output logic [19:0] codes_found,
  output logic [7:0]  tap,
  output logic        swap,
  output logic        comp_en,
  output logic        comp_clock,
  output logic        sense_sel,
  output logic [9:0]  status,
  output logic signed [10:0] swing_first,
  output logic signed [10:0] swing_last,
  output logic [3:0]  pass_mask,
  output logic signed [12:0] full_scale,
  output logic signed [17:0] ratio_num,
  output logic signed [13:0] ratio_den
);

  // ----------------------------------------------------------------------------
  // States, status bits and trim points
  // ----------------------------------------------------------------------------

  typedef enum logic [3:0] {
    IDLE, BIAS, SWING_SETTLE, SWING_MEASURE, SWING_DIVIDE, SWING_DECIDE, SWING_FINISH,
    TRAIN, TRAIN_PICK, TRIM_MEASURE, TRIM_SEARCH, TRIM_FINISH
  } state_t;

  localparam int BIAS_SETTLED  = 0;
  localparam int BIAS_TIMEOUT  = 1;
  localparam int PHASE_TRAINED = 2;
  localparam int PHASE_FAILED  = 3;
  localparam int TRIM_DONE     = 4;
  localparam int TRIM_RANGE    = 5;
  localparam int TRIM_LOW      = 6;
  localparam int TRIM_TIMEOUT  = 7;
  localparam int SWING_SET     = 8;
  localparam int SWING_FLAG    = 9;

  localparam logic [1:0] OVERRIDE_NONE = 2'd0;
  localparam logic [1:0] OVERRIDE_HOLD = 2'd1;
  localparam logic [1:0] OVERRIDE_MARK = 2'd2;

  localparam int POINTS = 20;
  localparam int REF_P  = 18;
  localparam int REF_N  = 19;
  localparam int LOWEST = 0;
  localparam int TOP    = 17;

  // Full-scale trim, (OFFSET + code) / 50 of nominal
  localparam int OFFSET        = 35;
  localparam int SWING_LOW     = 15;
  localparam int SWING_HIGH    = 31;
  localparam int BIAS_CODE     = 31;
  localparam int READINGS      = 3;
  localparam int DIVIDEND_BITS = 18;

  // Half a tap on an inner level moves a ratio by 0.015 at 60 taps a level, and two sets by 0.03
  localparam int TOLERANCE_NUM = 3;
  localparam int TOLERANCE_DEN = 100;

  // Codes below 16 are read on outp, which then carries most of the current,
  // because outn can sit above the ladder's top there. Code 15 is read on both
  // sides so that the two halves can be joined.
  function automatic logic [5:0] point(input logic [4:0] index);
    case (index)
      5'd0:  point = {1'b1, 5'd0};
      5'd1:  point = {1'b1, 5'd1};
      5'd2:  point = {1'b1, 5'd2};
      5'd3:  point = {1'b1, 5'd3};
      5'd4:  point = {1'b1, 5'd8};
      5'd5:  point = {1'b1, 5'd9};
      5'd6:  point = {1'b1, 5'd10};
      5'd7:  point = {1'b1, 5'd11};
      5'd8:  point = {1'b1, 5'd12};
      5'd9:  point = {1'b0, 5'd18};
      5'd10: point = {1'b0, 5'd19};
      5'd11: point = {1'b0, 5'd20};
      5'd12: point = {1'b0, 5'd21};
      5'd13: point = {1'b0, 5'd22};
      5'd14: point = {1'b0, 5'd28};
      5'd15: point = {1'b0, 5'd29};
      5'd16: point = {1'b0, 5'd30};
      5'd17: point = {1'b0, 5'd31};
      5'd18: point = {1'b1, 5'd15};
      default: point = {1'b0, 5'd15};
    endcase
  endfunction

  // ----------------------------------------------------------------------------
  // Phase choice
  // ----------------------------------------------------------------------------
  // Three passing phases keep the middle one. Of two neighbours, or of the
  // middle two of four, the one with the larger model margin is kept, the
  // later one on a tie. Returns {found, phase}.

  function automatic logic [2:0] choose(input logic [3:0] pass, input logic [31:0] margin);
    logic [1:0] first, second;
    logic       pair;
    pair   = 1'b1;
    first  = 2'd0;
    second = 2'd0;
    choose = 3'b000;
    case (pass)
      4'b0001: begin choose = 3'b100; pair = 1'b0; end
      4'b0010: begin choose = 3'b101; pair = 1'b0; end
      4'b0100: begin choose = 3'b110; pair = 1'b0; end
      4'b1000: begin choose = 3'b111; pair = 1'b0; end
      4'b0011: begin first = 2'd0; second = 2'd1; end
      4'b0110: begin first = 2'd1; second = 2'd2; end
      4'b1100: begin first = 2'd2; second = 2'd3; end
      4'b1001: begin first = 2'd3; second = 2'd0; end
      4'b0101: begin first = 2'd0; second = 2'd2; end
      4'b1010: begin first = 2'd1; second = 2'd3; end
      4'b1111: begin first = 2'd1; second = 2'd2; end
      4'b0111: begin choose = 3'b101; pair = 1'b0; end
      4'b1110: begin choose = 3'b110; pair = 1'b0; end
      4'b1101: begin choose = 3'b111; pair = 1'b0; end
      4'b1011: begin choose = 3'b100; pair = 1'b0; end
      default: pair = 1'b0;
    endcase
    if (pair)
      choose = (margin[8*second +: 8] >= margin[8*first +: 8]) ? {1'b1, second} : {1'b1, first};
  endfunction

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  state_t      state;
  logic [15:0] step_cycles;
  logic [5:0]  settle_count;
  logic [3:0]  decision_count;
  logic        bias_low;

  logic [8:0]  code_wait;
  logic [1:0]  swing_pass;
  logic [9:0]  swing_low_sum;
  logic signed [10:0] swing_measured;
  logic [4:0]  swing_code;
  logic [DIVIDEND_BITS-1:0] dividend, quotient;
  logic [10:0] remainder;
  logic [4:0]  divide_step;

  logic [1:0]  train_mark;
  logic [3:0]  mark_period;
  logic [3:0]  failed;

  logic [4:0]  index;
  logic        bisecting;
  logic [3:0]  iteration;
  logic [8:0]  low0, high0, low1, high1;
  logic        range_error;
  logic [9:0]  sums [POINTS];

  logic [1:0]  pick0;
  logic [2:0]  pick1, pick2;
  logic [1:0]  pick3;
  logic        search_second;
  logic        search_final;
  logic signed [17:0] candidate_num;
  logic signed [13:0] candidate_den;
  logic        best_valid;
  logic signed [17:0] best_num;
  logic signed [13:0] best_den;
  logic        chosen_valid;
  logic [4:0]  chosen0, chosen1, chosen2, chosen3;

  // ----------------------------------------------------------------------------
  // Decision timing
  // ----------------------------------------------------------------------------

  logic deciding;
  logic decided;
  logic above;

  assign deciding = (state == BIAS
                     || ((state == SWING_MEASURE || state == TRIM_MEASURE) && bisecting))
                    && settle_count == 6'(SETTLE_CYCLES);
  assign decided  = deciding && decision_count == 4'(DECISION_CYCLES - 1);
  assign above    = swap ? !decision : decision;

  // ----------------------------------------------------------------------------
  // Bisection and measured levels
  // ----------------------------------------------------------------------------
  // low counts the taps below the node in one polarity, so the sum of both
  // polarities is twice the node in taps with the comparator's offset gone.

  logic [8:0] middle0, middle1;

  assign middle0 = (low0 + high0) >> 1;
  assign middle1 = (low1 + high1) >> 1;

  logic [10:0] reference;

  assign reference = sums[REF_P] + sums[REF_N];

  function automatic logic signed [12:0] level(input logic [10:0] twice_mid, input logic [9:0] sum,
                                               input logic outp);
    level = outp ? $signed({2'b00, sum, 1'b0}) - $signed({2'b00, twice_mid})
                 : $signed({2'b00, twice_mid}) - $signed({2'b00, sum, 1'b0});
  endfunction

  logic signed [12:0] level0, level1, level2, level3;
  logic [4:0]         point0, point1, point2, point3;

  assign point0 = 5'(pick0);
  assign point1 = 5'd4 + 5'(pick1);
  assign point2 = 5'd9 + 5'(pick2);
  assign point3 = 5'd14 + 5'(pick3);
  assign level0 = level(reference, sums[point0], 1'b1);
  assign level1 = level(reference, sums[point1], 1'b1);
  assign level2 = level(reference, sums[point2], 1'b0);
  assign level3 = level(reference, sums[point3], 1'b0);

  // ----------------------------------------------------------------------------
  // Ratio of one candidate set
  // ----------------------------------------------------------------------------
  // With a = V3 - V0 the ratio is min(3 ES1, 2 - 3 ES1, 3 ES2, 2 - 3 ES2),
  // and every term is an integer over a.

  logic signed [17:0] term1, term2, term3, term4, smallest;
  logic signed [13:0] span;

  always_comb begin
    span     = 14'(level3) - 14'(level0);
    term1    = 18'sd3 * (18'(level0) + 18'(level3) - 18'sd2 * 18'(level1));
    term2    = 18'sd2 * 18'(span) - term1;
    term3    = 18'sd3 * (18'sd2 * 18'(level2) - 18'(level0) - 18'(level3));
    term4    = 18'sd2 * 18'(span) - term3;
    smallest = term1;
    if (term2 < smallest) smallest = term2;
    if (term3 < smallest) smallest = term3;
    if (term4 < smallest) smallest = term4;
  end

  logic [4:0] code0, code1, code2, code3;

  assign code0 = 5'(point(point0));
  assign code1 = 5'(point(point1));
  assign code2 = 5'(point(point2));
  assign code3 = 5'(point(point3));

  // ----------------------------------------------------------------------------
  // Trim verdict
  // ----------------------------------------------------------------------------

  logic signed [12:0] measured_span;
  logic               span_ok;
  logic               ratio_ok;

  assign measured_span = level(reference, sums[TOP], 1'b0) - level(reference, sums[LOWEST], 1'b1);
  assign span_ok       = !range_error
                      && measured_span >= $signed({2'b00, full_scale_min})
                      && measured_span <= $signed({2'b00, full_scale_max});
  assign ratio_ok      = best_valid && 32'sd100 * 32'(best_num) >= 32'sd93 * 32'(best_den);

  // ----------------------------------------------------------------------------
  // Set choice
  // ----------------------------------------------------------------------------
  // The first scan keeps the best ratio. The second keeps the widest set
  // whose ratio lies within the tolerance of the best, and not below 0.93
  // unless the best is, so that swing is not given away for a ratio gain the
  // trim can't resolve.

  logic signed [31:0] candidate_cross, best_cross;
  logic signed [27:0] span_product;
  logic               better, near, above_minimum, wider, taken;

  assign candidate_cross = 32'(candidate_num) * 32'(best_den);
  assign best_cross      = 32'(best_num) * 32'(candidate_den);
  assign span_product    = 28'(candidate_den) * 28'(best_den);
  assign better          = !best_valid || candidate_cross > best_cross;
  assign near            = 40'(TOLERANCE_DEN) * 40'(candidate_cross)
                         + 40'(TOLERANCE_NUM) * 40'(span_product)
                        >= 40'(TOLERANCE_DEN) * 40'(best_cross);
  assign above_minimum   = 32'sd100 * 32'(candidate_num) >= 32'sd93 * 32'(candidate_den);
  assign wider           = !chosen_valid || candidate_den > ratio_den;
  assign taken           = candidate_den > 0 && near && (above_minimum || !ratio_ok) && wider;

  logic last_candidate;

  assign last_candidate = pick0 == 2'd3 && pick1 == 3'd4 && pick2 == 3'd4 && pick3 == 2'd3;

  // ----------------------------------------------------------------------------
  // Swing arithmetic
  // ----------------------------------------------------------------------------
  // code' = round((OFFSET + code) x target / measured) - OFFSET, in integers
  // as floor((2 (OFFSET + code) target + measured) / (2 measured)), with one
  // quotient bit a cycle.

  logic [11:0] divisor, partial;
  logic [DIVIDEND_BITS-1:0] dividend_start;
  logic        measured_positive;
  logic [4:0]  answer;
  logic        answer_in_range;
  logic        answer_near;

  assign measured_positive = swing_measured > 0;
  assign divisor           = {swing_measured[10:0], 1'b0};
  assign dividend_start    = DIVIDEND_BITS'(2 * (OFFSET + int'(swing_code)) * int'(swing_target)
                                            + int'(swing_measured));
  assign partial           = {remainder, dividend[DIVIDEND_BITS-1]};

  always_comb begin
    answer_in_range = 1'b0;
    if (!measured_positive || quotient > DIVIDEND_BITS'(OFFSET + 31))
      answer = 5'd31;
    else if (quotient < DIVIDEND_BITS'(OFFSET))
      answer = 5'd0;
    else begin
      answer          = 5'(quotient - DIVIDEND_BITS'(OFFSET));
      answer_in_range = 1'b1;
    end
  end

  // swing_code holds the previous answer from the second reading on
  assign answer_near = (answer >= swing_code) ? answer - swing_code <= 5'd1
                                              : swing_code - answer <= 5'd1;

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------

  logic [5:0] measured;

  assign measured    = point(index);
  assign busy        = state != IDLE;

  // The bias check runs at fs 31, the largest full-scale current, so that it
  // tests that current flows. Its threshold then lies near 0.4 IREF, not 0.5.
  assign fs_override = state == BIAS || state == SWING_SETTLE || state == SWING_MEASURE
                    || state == SWING_DIVIDE || state == SWING_DECIDE || state == SWING_FINISH;
  assign fs_code     = (state == BIAS) ? 5'(BIAS_CODE) : swing_code;

  always_comb begin
    override       = OVERRIDE_NONE;
    hold_code      = 5'd0;
    mark           = train_mark;
    phase_override = 1'b0;
    train_phase    = 2'd0;
    comp_en        = 1'b0;
    sense_sel      = 1'b0;
    tap            = 8'd0;
    case (state)
      BIAS: begin
        override  = OVERRIDE_HOLD;
        hold_code = 5'd31;
        comp_en   = 1'b1;
        tap       = bias_tap;
      end
      SWING_SETTLE, SWING_MEASURE, SWING_DIVIDE, SWING_DECIDE: begin
        override  = OVERRIDE_HOLD;
        hold_code = index[0] ? 5'(SWING_HIGH) : 5'(SWING_LOW);
        comp_en   = 1'b1;
        tap       = swap ? (middle1[8] ? 8'd255 : middle1[7:0])
                         : (middle0[8] ? 8'd255 : middle0[7:0]);
      end
      TRAIN, TRAIN_PICK: begin
        override       = OVERRIDE_MARK;
        phase_override = 1'b1;
        train_phase    = 2'(index);
      end
      TRIM_MEASURE: begin
        override  = OVERRIDE_HOLD;
        hold_code = measured[4:0];
        sense_sel = measured[5];
        comp_en   = 1'b1;
        tap       = swap ? (middle1[8] ? 8'd255 : middle1[7:0])
                         : (middle0[8] ? 8'd255 : middle0[7:0]);
      end
      default: ;
    endcase
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  // The mark of stream k sits one window later when k > s.
  logic [3:0] expected;
  logic [1:0] marked [4];

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      marked[k]   = train_mark + ((k > int'(index[1:0])) ? 2'd1 : 2'd0);
      expected[k] = marked[k] == readback_window[2*index[1:0] +: 2];
    end
  end

  logic [2:0] choice;

  assign choice = choose(~failed, phase_margin);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      status         <= '0;
      step_cycles    <= '0;
      settle_count   <= '0;
      decision_count <= '0;
      swap           <= 1'b0;
      comp_clock     <= 1'b0;
      bias_low       <= 1'b0;
      code_wait      <= '0;
      swing_pass     <= '0;
      swing_low_sum  <= '0;
      swing_measured <= '0;
      swing_code     <= 5'd15;
      swing_first    <= '0;
      swing_last     <= '0;
      dividend       <= '0;
      quotient       <= '0;
      remainder      <= '0;
      divide_step    <= '0;
      fs_load        <= 1'b0;
      train_mark     <= '0;
      mark_period    <= '0;
      failed         <= '0;
      pass_mask      <= '0;
      index          <= '0;
      bisecting      <= 1'b0;
      iteration      <= '0;
      low0           <= '0;
      high0          <= 9'd256;
      low1           <= '0;
      high1          <= 9'd256;
      range_error    <= 1'b0;
      for (int i = 0; i < POINTS; i++) sums[i] <= '0;
      pick0          <= '0;
      pick1          <= '0;
      pick2          <= '0;
      pick3          <= '0;
      search_second  <= 1'b0;
      search_final   <= 1'b0;
      candidate_num  <= '0;
      candidate_den  <= '0;
      best_valid     <= 1'b0;
      best_num       <= '0;
      best_den       <= '0;
      chosen_valid   <= 1'b0;
      chosen0        <= '0;
      chosen1        <= '0;
      chosen2        <= '0;
      chosen3        <= '0;
      ratio_num      <= '0;
      ratio_den      <= '0;
      full_scale     <= '0;
      phase_load     <= 1'b0;
      phase_found    <= 2'd2;
      codes_load     <= 1'b0;
      codes_found    <= '0;
    end else begin
      phase_load  <= 1'b0;
      codes_load  <= 1'b0;
      fs_load     <= 1'b0;
      // The ladder and the comparator's hold node settle for 9 periods after
      // a tap change, 8.8 ns to a tenth of a step at slow.
      comp_clock  <= deciding && decision_count == 4'(DECISION_CYCLES - 4);
      step_cycles <= (step_cycles == 16'hffff) ? step_cycles : step_cycles + 16'd1;

      if (deciding) begin
        decision_count <= decided ? 4'd0 : decision_count + 4'd1;
        if (decided) swap <= !swap;
      end else if (settle_count != 6'(SETTLE_CYCLES)) begin
        settle_count <= settle_count + 6'd1;
      end

      // One bisection step for the swing readings and the trim points alike:
      // each decision narrows the search of its swap polarity, and a pair of
      // decisions ends an iteration. The states below start and end the
      // searches; they come later, so their assignments take precedence.
      if ((state == SWING_MEASURE || state == TRIM_MEASURE) && decided) begin
        if (!swap && low0 < high0) begin
          if (above) low0  <= middle0 + 9'd1;
          else       high0 <= middle0;
        end
        if (swap && low1 < high1) begin
          if (above) low1  <= middle1 + 9'd1;
          else       high1 <= middle1;
        end
        if (swap) begin
          iteration <= iteration + 4'd1;
          if (iteration == 4'd8) bisecting <= 1'b0;
        end
      end

      case (state)

        // idle
        IDLE: begin
          if (start) begin
            state        <= BIAS;
            status       <= '0;
            step_cycles  <= '0;
            settle_count <= '0;
            swap         <= 1'b0;
            pass_mask    <= '0;
          end
        end

        // bias: outn at code 31 and fs 31 below the check tap in both polarities
        BIAS: begin
          if (decided && !swap) begin
            bias_low <= !decision;
          end else if (decided && swap && bias_low && decision) begin
            state                <= SWING_SETTLE;
            status[BIAS_SETTLED] <= 1'b1;
            step_cycles          <= '0;
            code_wait            <= '0;
            swing_pass           <= '0;
            swing_code           <= full_scale_code;
            swing_first          <= '0;
            swing_last           <= '0;
            index                <= '0;
            bisecting            <= 1'b1;
            iteration            <= '0;
            low0                 <= '0;
            high0                <= 9'd256;
            low1                 <= '0;
            high1                <= 9'd256;
          end
          // the clock asserted for this period would reach an isolated comparator
          if (step_cycles == bias_timeout && !(decided && swap && bias_low && decision)) begin
            state                <= IDLE;
            comp_clock           <= 1'b0;
            status[BIAS_TIMEOUT] <= 1'b1;
          end
        end

        // swing: vbn settles at each code for CODE_SETTLE_CYCLES, the 256 load
        // periods that the bias start-up is held to. That also covers the
        // ladder and the hold node, so the reading skips the usual settle.
        // The first settle also covers the step down from the bias check's fs 31.
        SWING_SETTLE: begin
          code_wait <= code_wait + 9'd1;
          if (code_wait == 9'(CODE_SETTLE_CYCLES - 1)) begin
            state          <= SWING_MEASURE;
            settle_count   <= 6'(SETTLE_CYCLES);
            swap           <= 1'b0;
            decision_count <= '0;
          end
        end

        // swing: outn at codes 15 and 31, each bisected as a trim point
        SWING_MEASURE: begin
          if (!bisecting) begin
            index        <= index + 5'd1;
            settle_count <= '0;
            bisecting    <= 1'b1;
            iteration    <= '0;
            low0         <= '0;
            high0        <= 9'd256;
            low1         <= '0;
            high1        <= 9'd256;
            if (index[0]) begin
              state          <= SWING_DIVIDE;
              bisecting      <= 1'b0;
              swing_measured <= $signed({1'b0, swing_low_sum})
                              - $signed({1'b0, 10'(low0) + 10'(low1)});
              divide_step    <= '0;
            end else begin
              swing_low_sum  <= 10'(low0) + 10'(low1);
            end
          end
        end

        // swing: a load cycle, then one quotient bit a cycle
        SWING_DIVIDE: begin
          divide_step <= divide_step + 5'd1;
          if (divide_step == 5'd0) begin
            dividend  <= dividend_start;
            remainder <= '0;
            quotient  <= '0;
          end else begin
            dividend <= dividend << 1;
            if (partial >= divisor) begin
              remainder <= 11'(partial - divisor);
              quotient  <= {quotient[DIVIDEND_BITS-2:0], 1'b1};
            end else begin
              remainder <= partial[10:0];
              quotient  <= {quotient[DIVIDEND_BITS-2:0], 1'b0};
            end
            if (divide_step == 5'(DIVIDEND_BITS)) state <= SWING_DECIDE;
          end
        end

        // swing: an answer in range is applied and read again, and the step
        // is set at the code before it once an answer lies within one code
        SWING_DECIDE: begin
          if (swing_pass == 2'd0) swing_first <= swing_measured;
          else                    swing_last  <= swing_measured;
          if (answer_in_range && (swing_pass == 2'd0
                                  || (!answer_near && swing_pass != 2'(READINGS - 1)))) begin
            state      <= SWING_SETTLE;
            swing_pass <= swing_pass + 2'd1;
            swing_code <= answer;
            code_wait  <= '0;
            index      <= '0;
            bisecting  <= 1'b1;
            iteration  <= '0;
            low0       <= '0;
            high0      <= 9'd256;
            low1       <= '0;
            high1      <= 9'd256;
          end else begin
            state   <= SWING_FINISH;
            fs_load <= 1'b1;
            if (swing_pass != 2'd0 && answer_in_range && answer_near) begin
              status[SWING_SET]  <= 1'b1;
            end else begin
              swing_code         <= answer;
              status[SWING_FLAG] <= 1'b1;
            end
          end
        end

        // the register takes the code at the end of this period, so fs holds
        SWING_FINISH: begin
          state       <= TRAIN;
          step_cycles <= '0;
          index       <= '0;
          train_mark  <= '0;
          mark_period <= '0;
          failed      <= '0;
        end

        // training: walking one, 16 load periods a mark, four marks a phase
        TRAIN: begin
          if (mark_period >= 4'(MARK_DISCARD) && rb != expected)
            failed[index[1:0]] <= 1'b1;
          mark_period <= mark_period + 4'd1;
          if (mark_period == 4'(MARK_PERIODS - 1)) begin
            train_mark <= train_mark + 2'd1;
            if (train_mark == 2'd3) begin
              index <= index + 5'd1;
              if (index == 5'd3) state <= TRAIN_PICK;
            end
          end
          if (step_cycles == train_timeout) begin
            state                <= IDLE;
            status[PHASE_FAILED] <= 1'b1;
          end
        end

        TRAIN_PICK: begin
          pass_mask <= ~failed;
          if (choice[2]) begin
            state                 <= TRIM_MEASURE;
            status[PHASE_TRAINED] <= 1'b1;
            phase_load            <= 1'b1;
            phase_found           <= choice[1:0];
            step_cycles           <= '0;
            index                 <= '0;
            settle_count          <= '0;
            bisecting             <= 1'b1;
            iteration             <= '0;
            swap                  <= 1'b0;
            decision_count        <= '0;
            low0                  <= '0;
            high0                 <= 9'd256;
            low1                  <= '0;
            high1                 <= 9'd256;
            range_error           <= 1'b0;
          end else begin
            state                <= IDLE;
            status[PHASE_FAILED] <= 1'b1;
          end
        end

        // trim: two interleaved bisections a point (above), then store the sum
        TRIM_MEASURE: begin
          if (!bisecting) begin
            sums[index] <= 10'(low0) + 10'(low1);
            if (low0 == 9'd0 || low0 == 9'd256 || low1 == 9'd0 || low1 == 9'd256)
              range_error <= 1'b1;
            index        <= index + 5'd1;
            settle_count <= '0;
            bisecting    <= 1'b1;
            iteration    <= '0;
            low0         <= '0;
            high0        <= 9'd256;
            low1         <= '0;
            high1        <= 9'd256;
            if (index == 5'(POINTS - 1)) begin
              state         <= TRIM_SEARCH;
              bisecting     <= 1'b0;
              pick0         <= '0;
              pick1         <= '0;
              pick2         <= '0;
              pick3         <= '0;
              search_second <= 1'b0;
              search_final  <= 1'b0;
              best_valid    <= 1'b0;
              chosen_valid  <= 1'b0;
              ratio_num     <= '0;
              ratio_den     <= '0;
            end
          end
          if (step_cycles == trim_timeout) begin
            state                <= IDLE;
            comp_clock           <= 1'b0;
            status[TRIM_TIMEOUT] <= 1'b1;
          end
        end

        // search: one candidate every two cycles, last level innermost, two scans
        TRIM_SEARCH: begin
          search_second <= !search_second;
          if (!search_second) begin
            candidate_num <= smallest;
            candidate_den <= span;
          end else begin
            if (!search_final && candidate_den > 0 && better) begin
              best_valid <= 1'b1;
              best_num   <= candidate_num;
              best_den   <= candidate_den;
            end
            if (search_final && taken) begin
              chosen_valid <= 1'b1;
              ratio_num    <= candidate_num;
              ratio_den    <= candidate_den;
              chosen0      <= code0;
              chosen1      <= code1;
              chosen2      <= code2;
              chosen3      <= code3;
            end
            if (last_candidate && search_final) begin
              state <= TRIM_FINISH;
            end else if (last_candidate) begin
              search_final <= 1'b1;
              pick0        <= '0;
              pick1        <= '0;
              pick2        <= '0;
              pick3        <= '0;
            end else if (pick3 != 2'd3) begin
              pick3 <= pick3 + 2'd1;
            end else begin
              pick3 <= '0;
              if (pick2 != 3'd4) begin
                pick2 <= pick2 + 3'd1;
              end else begin
                pick2 <= '0;
                if (pick1 != 3'd4) begin
                  pick1 <= pick1 + 3'd1;
                end else begin
                  pick1 <= '0;
                  pick0 <= pick0 + 2'd1;
                end
              end
            end
          end
          if (step_cycles == trim_timeout) begin
            state                <= IDLE;
            status[TRIM_TIMEOUT] <= 1'b1;
          end
        end

        // flags, or the new level codes
        TRIM_FINISH: begin
          state              <= IDLE;
          full_scale         <= measured_span;
          status[TRIM_RANGE] <= !span_ok;
          status[TRIM_LOW]   <= !ratio_ok;
          if (span_ok && ratio_ok) begin
            status[TRIM_DONE] <= 1'b1;
            codes_load        <= 1'b1;
            codes_found       <= {chosen3, chosen2, chosen1, chosen0};
          end
        end

        default: state <= IDLE;
      endcase

      // swing time-out, last so that it wins over a finish in the same cycle
      if ((state == SWING_SETTLE || state == SWING_MEASURE || state == SWING_DIVIDE
           || state == SWING_DECIDE) && step_cycles == swing_timeout) begin
        state              <= IDLE;
        comp_clock         <= 1'b0;
        fs_load            <= 1'b0;
        status[SWING_SET]  <= 1'b0;
        status[SWING_FLAG] <= 1'b1;
      end
    end
  end

endmodule
