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
    TRAIN, TRAIN_PAIR, TRAIN_PICK, TRIM_MEASURE, TRIM_SEARCH, TRIM_FINISH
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

  // Full-scale trim, (OFFSET + code) / 50 of nominal
  localparam int OFFSET        = 35;
  localparam int SWING_LOW     = 15;
  localparam int SWING_HIGH    = 31;
  localparam int BIAS_CODE     = 31;
  localparam int READINGS      = 3;
  localparam int DIVIDEND_BITS = 18;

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
  // later one on a tie. The passing set is paired in TRAIN_PAIR and the
  // margins compared in TRAIN_PICK. Returns {found, pair, second, first},
  // with a lone choice in first.

  function automatic logic [5:0] pairing(input logic [3:0] pass);
    case (pass)
      4'b0001: pairing = {2'b10, 2'd0, 2'd0};
      4'b0010: pairing = {2'b10, 2'd0, 2'd1};
      4'b0100: pairing = {2'b10, 2'd0, 2'd2};
      4'b1000: pairing = {2'b10, 2'd0, 2'd3};
      4'b0011: pairing = {2'b11, 2'd1, 2'd0};
      4'b0110: pairing = {2'b11, 2'd2, 2'd1};
      4'b1100: pairing = {2'b11, 2'd3, 2'd2};
      4'b1001: pairing = {2'b11, 2'd0, 2'd3};
      4'b0101: pairing = {2'b11, 2'd2, 2'd0};
      4'b1010: pairing = {2'b11, 2'd3, 2'd1};
      4'b1111: pairing = {2'b11, 2'd2, 2'd1};
      4'b0111: pairing = {2'b10, 2'd0, 2'd1};
      4'b1110: pairing = {2'b10, 2'd0, 2'd2};
      4'b1101: pairing = {2'b10, 2'd0, 2'd3};
      4'b1011: pairing = {2'b10, 2'd0, 2'd0};
      default: pairing = '0;
    endcase
  endfunction

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  state_t      state;
  logic [15:0] step_cycles, step_next;
  logic        step_carry;
  logic [5:0]  settle_count;
  logic [3:0]  decision_count;
  logic        bias_low;

  logic [8:0]  code_wait;
  logic [1:0]  swing_pass;
  logic [9:0]  swing_low_sum;
  logic signed [10:0] swing_measured;
  logic [4:0]  swing_code;
  logic [DIVIDEND_BITS:0]   dividend;
  logic [DIVIDEND_BITS-1:0] quotient;
  logic [10:0] remainder;
  logic [4:0]  divide_step;

  logic [1:0]  train_mark;
  logic [3:0]  mark_period;
  logic [3:0]  failed;
  logic        choice_found, choice_pair;
  logic [1:0]  choice_second, choice_first;

  logic [4:0]  index;
  logic        bisecting;
  logic [3:0]  iteration;
  logic [8:0]  low0, high0, low1, high1;
  logic        range_error;
  logic        searching;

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

  // step counter, cleared as a step starts and held at its top
  logic bias_passed, step_clear;

  assign bias_passed = decided && swap && bias_low && decision;
  assign step_clear  = (state == IDLE && start) || (state == BIAS && bias_passed)
                    || state == SWING_FINISH || (state == TRAIN_PICK && choice_found);
  assign {step_carry, step_next} = 17'(step_cycles) + 17'd1;

  // ----------------------------------------------------------------------------
  // Bisection
  // ----------------------------------------------------------------------------
  // low counts the taps below the node in one polarity, so the sum of both
  // polarities is twice the node in taps with the comparator's offset gone.
  //
  // The midpoints are registers that follow low and high a cycle late. A
  // search's bounds change only on its own decision, after which the other
  // polarity's tap is shown for a whole decision. Outside a search the
  // bounds and midpoints are held at their start, so a search that begins
  // the cycle after bisecting is set starts from them.

  logic [8:0] middle0, middle1;

  // ----------------------------------------------------------------------------
  // Level trim search
  // ----------------------------------------------------------------------------
  // The sums, the full scale and the ratio search are a module of their own,
  // so that hierarchical synthesis maps their long adds apart from the
  // control registers. searching is a register that follows state ==
  // TRIM_SEARCH, and the search's finish is registered on its side, so that
  // no path runs through both modules.

  logic               search_finished, ratio_ok, span_low, span_high, span_ok;
  logic signed [12:0] full_span;
  logic [19:0]        chosen_codes;

  tx_trim_search search (
    .clk            (clk),
    .rst_n          (rst_n),
    .store          (state == TRIM_MEASURE && !bisecting),
    .index          (index),
    .low0           (low0),
    .low1           (low1),
    .start          (state == TRIM_MEASURE && !bisecting && index == 5'(POINTS - 1)),
    .searching      (searching),
    .full_scale_min (full_scale_min),
    .full_scale_max (full_scale_max),
    .finished       (search_finished),
    .ratio_ok       (ratio_ok),
    .span_low       (span_low),
    .span_high      (span_high),
    .full_span      (full_span),
    .chosen_codes   (chosen_codes),
    .ratio_num      (ratio_num),
    .ratio_den      (ratio_den)
  );

  assign span_ok = !range_error && span_low && span_high;

  // ----------------------------------------------------------------------------
  // Swing arithmetic
  // ----------------------------------------------------------------------------
  // code' = round((OFFSET + code) x target / measured) - OFFSET, in integers
  // as floor((2 (OFFSET + code) target + measured) / (2 measured)).
  //
  // measured, the code-15 sum less the code-31 sum, is formed in the first
  // cycle from the code-31 sum left in its register. The dividend is then
  // built by shift and add, one bit of OFFSET + code a cycle from the low
  // end. Its register starts at measured x 2^7, so that after the seven
  // shifts it holds the product plus measured. Then comes one quotient bit
  // a cycle, and the answer and its distance from the code take a register
  // stage each.

  localparam int         SCALE_BITS   = 7;
  localparam logic [4:0] PRODUCT_LAST = 5'(SCALE_BITS + 1);
  localparam logic [4:0] DIVIDE_LAST  = PRODUCT_LAST + 5'(DIVIDEND_BITS);
  localparam logic [4:0] ANSWER_READY = DIVIDE_LAST + 5'd2;

  logic [11:0] divisor, partial;
  logic [12:0] difference;
  logic signed [12:0] product_sum;
  logic        measured_positive;
  logic [4:0]  quotient_code, answer;
  logic        quotient_in_range, answer_in_range;
  logic        answer_near;

  assign measured_positive = swing_measured > 0;
  assign divisor           = {swing_measured[10:0], 1'b0};
  assign partial           = {remainder, dividend[DIVIDEND_BITS-1]};
  assign difference        = {1'b0, partial} - {1'b0, divisor};
  assign product_sum       = $signed(dividend[DIVIDEND_BITS:SCALE_BITS])
                           + $signed({2'b00, quotient[0] ? swing_target : 10'd0, 1'b0});

  always_comb begin
    quotient_in_range = 1'b0;
    if (!measured_positive || quotient > DIVIDEND_BITS'(OFFSET + 31))
      quotient_code = 5'd31;
    else if (quotient < DIVIDEND_BITS'(OFFSET))
      quotient_code = 5'd0;
    else begin
      quotient_code     = 5'(quotient - DIVIDEND_BITS'(OFFSET));
      quotient_in_range = 1'b1;
    end
  end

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
      TRAIN, TRAIN_PAIR, TRAIN_PICK: begin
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

  logic [1:0] choice;

  assign choice = choice_pair && phase_margin[8*choice_second +: 8] >= phase_margin[8*choice_first +: 8]
                ? choice_second : choice_first;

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
      swing_code     <= 5'd15;
      swing_first    <= '0;
      swing_last     <= '0;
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
      middle0        <= 9'd128;
      middle1        <= 9'd128;
      range_error    <= 1'b0;
      searching      <= 1'b0;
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
      if (step_clear)       step_cycles <= '0;
      else if (!step_carry) step_cycles <= step_next;

      if (deciding) begin
        decision_count <= decided ? 4'd0 : decision_count + 4'd1;
        if (decided) swap <= !swap;
      end else if (settle_count != 6'(SETTLE_CYCLES)) begin
        settle_count <= settle_count + 6'd1;
      end

      // bounds and midpoints
      if (!bisecting) begin
        low0    <= '0;
        high0   <= 9'd256;
        low1    <= '0;
        high1   <= 9'd256;
        middle0 <= 9'd128;
        middle1 <= 9'd128;
      end else begin
        middle0 <= (low0 + high0) >> 1;
        middle1 <= (low1 + high1) >> 1;
      end

      // One bisection step for the swing readings and the trim points alike:
      // each decision narrows the search of its swap polarity, and a pair of
      // decisions ends an iteration. The states below start and end the
      // searches.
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
            settle_count <= '0;
            swap         <= 1'b0;
            bisecting    <= 1'b0;
            pass_mask    <= '0;
          end
        end

        // bias: outn at code 31 and fs 31 below the check tap in both polarities
        BIAS: begin
          if (decided && !swap) begin
            bias_low <= !decision;
          end else if (bias_passed) begin
            state                <= SWING_SETTLE;
            status[BIAS_SETTLED] <= 1'b1;
            code_wait            <= '0;
            swing_pass           <= '0;
            swing_code           <= full_scale_code;
            swing_first          <= '0;
            swing_last           <= '0;
            index                <= '0;
            bisecting            <= 1'b1;
            iteration            <= '0;
          end
          // the clock asserted for this period would reach an isolated comparator
          if (step_cycles == bias_timeout && !bias_passed) begin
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
            if (index[0]) begin
              state       <= SWING_DIVIDE;
              bisecting   <= 1'b0;
              divide_step <= '0;
            end
          end
        end

        // swing: the dividend over seven cycles, one quotient bit a cycle,
        // then the answer
        SWING_DIVIDE: begin
          divide_step <= divide_step + 5'd1;
          if (divide_step == ANSWER_READY) state <= SWING_DECIDE;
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
              if (index == 5'd3) state <= TRAIN_PAIR;
            end
          end
          if (step_cycles == train_timeout) begin
            state                <= IDLE;
            status[PHASE_FAILED] <= 1'b1;
          end
        end

        TRAIN_PAIR: state <= TRAIN_PICK;

        TRAIN_PICK: begin
          pass_mask <= ~failed;
          if (choice_found) begin
            state                 <= TRIM_MEASURE;
            status[PHASE_TRAINED] <= 1'b1;
            phase_load            <= 1'b1;
            phase_found           <= choice;
            index                 <= '0;
            settle_count          <= '0;
            bisecting             <= 1'b1;
            iteration             <= '0;
            swap                  <= 1'b0;
            decision_count        <= '0;
            range_error           <= 1'b0;
          end else begin
            state                <= IDLE;
            status[PHASE_FAILED] <= 1'b1;
          end
        end

        // trim: two interleaved bisections a point (above), then store the sum
        TRIM_MEASURE: begin
          if (!bisecting) begin
            if (low0 == 9'd0 || low0 == 9'd256 || low1 == 9'd0 || low1 == 9'd256)
              range_error <= 1'b1;
            index        <= index + 5'd1;
            settle_count <= '0;
            bisecting    <= 1'b1;
            iteration    <= '0;
            if (index == 5'(POINTS - 1)) begin
              state     <= TRIM_SEARCH;
              bisecting <= 1'b0;
              searching <= 1'b1;
            end
          end
          if (step_cycles == trim_timeout) begin
            state                <= IDLE;
            comp_clock           <= 1'b0;
            searching            <= 1'b0;
            status[TRIM_TIMEOUT] <= 1'b1;
          end
        end

        TRIM_SEARCH: begin
          if (search_finished) begin
            state     <= TRIM_FINISH;
            searching <= 1'b0;
          end
          if (step_cycles == trim_timeout) begin
            state                <= IDLE;
            searching            <= 1'b0;
            status[TRIM_TIMEOUT] <= 1'b1;
          end
        end

        // flags, or the new level codes
        TRIM_FINISH: begin
          state              <= IDLE;
          full_scale         <= full_span;
          status[TRIM_RANGE] <= !span_ok;
          status[TRIM_LOW]   <= !ratio_ok;
          if (span_ok && ratio_ok) begin
            status[TRIM_DONE] <= 1'b1;
            codes_load        <= 1'b1;
            codes_found       <= chosen_codes;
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

  // ----------------------------------------------------------------------------
  // Data registers
  // ----------------------------------------------------------------------------
  // Each of these is written before it is read, so none takes a reset.

  always_ff @(posedge clk) begin
    if (state == SWING_MEASURE && !bisecting) begin
      if (index[0])
        swing_measured <= $signed({1'b0, 10'(low0) + 10'(low1)});
      else
        swing_low_sum  <= 10'(low0) + 10'(low1);
    end

    if (state == SWING_DIVIDE) begin
      // quotient holds OFFSET + code while the product is built, and the
      // seven shifts leave it clear for the division
      if (divide_step == 5'd0) begin
        swing_measured <= $signed({1'b0, swing_low_sum}) - swing_measured;
      end else if (divide_step == 5'd1) begin
        dividend  <= {swing_measured[10], swing_measured, SCALE_BITS'(0)};
        quotient  <= DIVIDEND_BITS'(OFFSET + int'(swing_code));
        remainder <= '0;
      end else if (divide_step <= PRODUCT_LAST) begin
        dividend <= {product_sum, dividend[SCALE_BITS-1:1]};
        quotient <= quotient >> 1;
      end else if (divide_step <= DIVIDE_LAST) begin
        dividend <= dividend << 1;
        if (!difference[12]) begin
          remainder <= difference[10:0];
          quotient  <= {quotient[DIVIDEND_BITS-2:0], 1'b1};
        end else begin
          remainder <= partial[10:0];
          quotient  <= {quotient[DIVIDEND_BITS-2:0], 1'b0};
        end
      end
    end

    answer          <= quotient_code;
    answer_in_range <= quotient_in_range;
    // swing_code holds the previous answer from the second reading on
    answer_near     <= (answer >= swing_code) ? answer - swing_code <= 5'd1
                                              : swing_code - answer <= 5'd1;

    {choice_found, choice_pair, choice_second, choice_first} <= pairing(~failed);
  end

endmodule
