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

  // Search: a candidate set every CANDIDATE_CYCLES, its ratio compare on the
  // next set's cycles
  localparam int         CANDIDATE_CYCLES = 7;
  localparam logic [2:0] DIGITS_LAST      = 3'd3;
  localparam logic [2:0] COMBINE          = 3'd4;
  localparam logic [2:0] SIGN             = 3'd5;
  localparam logic [2:0] CHOOSE           = 3'(CANDIDATE_CYCLES - 1);
  localparam int         WIDE             = 31;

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
  logic [9:0]  sums [POINTS];

  logic [1:0]  pick0;
  logic [2:0]  pick1, pick2;
  logic [1:0]  pick3;
  logic [2:0]  search_step;
  logic        search_final;
  logic        search_hold;
  logic        search_done;
  logic        best_valid;
  logic        best_above;
  logic        chosen_valid;
  logic [19:0] chosen_codes;

  // Candidate in the compare
  logic               candidate_valid, candidate_final, candidate_last, candidate_positive;
  logic [19:0]        candidate_codes;
  logic signed [13:0] candidate_num;
  logic signed [11:0] candidate_den;
  logic [2:0]         num_digits [8];
  logic [2:0]         den_digits [8];
  logic               candidate_above, candidate_wider;
  logic               negative;

  // Search data, halved levels and ratios (see the ratio section)
  logic [10:0]          reference;
  logic signed [11:0]   full_reach;
  logic signed [12:0]   full_span;
  logic                 span_high, span_low;
  logic [9:0]           selected0, selected1, selected2, selected3;
  logic signed [11:0]   upper;
  logic signed [10:0]   rise1, rise2, rise1_next, rise2_next;
  logic [9:0]           selected3_next;
  logic signed [11:0]   half_span [3:6];
  logic signed [12:0]   inner1, inner2, outer1, outer2;
  logic signed [13:0]   term1, term2, term3, term4;
  logic signed [13:0]   held1, held2, held3, held4;
  logic [5:0]           order;
  logic [WIDE-1:0]      num_sum, num_carry, den_sum, den_carry, total_sum, total_carry;
  logic signed [14:0]   above_diff, above_seven;
  logic [WIDE-1:0]      above_sum, above_carry;
  logic signed [17:0]   scale_den;
  logic signed [19:0]   scale_num;
  logic signed [17:0]   scale_den24, scale_num24, scale_den3, scale_den25, scale_num25;
  logic signed [19:0]   scale_near;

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
  // Ratio of one candidate set
  // ----------------------------------------------------------------------------
  // A level is 2 sum - R on outp and R - 2 sum on outn, with R the sum of the
  // two reference points. With a = V3 - V0 the ratio is
  // min(3 ES1, 2 - 3 ES1, 3 ES2, 2 - 3 ES2), every term an integer over a.
  // a and every term are even, so the search works on halves:
  //
  //   a / 2             = R - s0 - s3
  //   3 ES1 a / 2       = 3 (a / 2 + 2 (s0 - s1))
  //   (2 - 3 ES1) a / 2 = (a / 2 - 2 (s0 - s1)) - 2 (a / 2 + 2 (s0 - s1))
  //   3 ES2 a / 2       = 3 (a / 2 + 2 (s3 - s2))
  //   (2 - 3 ES2) a / 2 = (a / 2 - 2 (s3 - s2)) - 2 (a / 2 + 2 (s3 - s2))
  //
  // Halving num and den alike changes no compare. A sum is at most 512, two
  // counts of at most 256, and R at most 1024, so a / 2 lies within +-1024,
  // the inner terms within +-1536 and the four terms within +-4608 (the
  // outer two are 6 s1 - 5 s0 + s3 - R and its mirror), which 14 bits hold.
  //
  // A set runs through six register stages of one 2-input add or compare
  // each, and the CHOOSE cycle takes the smallest term into the candidate
  // registers.

  logic [4:0] code0, code1, code2, code3;
  logic [9:0] sum0, sum1, sum2, sum3;

  assign code0 = 5'(point(5'(pick0)));
  assign code1 = 5'(point(5'd4 + 5'(pick1)));
  assign code2 = 5'(point(5'd9 + 5'(pick2)));
  assign code3 = 5'(point(5'd14 + 5'(pick3)));

  always_comb begin
    sum0 = sums[0];
    sum1 = sums[4];
    sum2 = sums[9];
    sum3 = sums[14];
    for (int i = 1; i < 4; i++) if (pick0 == 2'(i)) sum0 = sums[i];
    for (int i = 1; i < 5; i++) if (pick1 == 3'(i)) sum1 = sums[4 + i];
    for (int i = 1; i < 5; i++) if (pick2 == 3'(i)) sum2 = sums[9 + i];
    for (int i = 1; i < 4; i++) if (pick3 == 2'(i)) sum3 = sums[14 + i];
  end

  // order holds t1 <= t2, t1 <= t3, t1 <= t4, t2 <= t3, t2 <= t4, t3 <= t4
  logic signed [13:0] smallest;

  always_comb begin
    if (order[0] && order[1] && order[2])        smallest = held1;
    else if (!order[0] && order[3] && order[4])  smallest = held2;
    else if (!order[1] && !order[3] && order[5]) smallest = held3;
    else                                         smallest = held4;
  end

  logic last_candidate;

  assign last_candidate = pick0 == 2'd3 && pick1 == 3'd4 && pick2 == 3'd4 && pick3 == 2'd3;

  // ----------------------------------------------------------------------------
  // Ratio compare
  // ----------------------------------------------------------------------------
  // The first scan keeps the best ratio. The second keeps the widest set
  // whose ratio lies within the tolerance of the best, and not below 0.93
  // unless the best is, so that swing is not given away for a ratio gain the
  // trim can't resolve.
  //
  // Each scan tests the sign of one difference of products, with bn and bd
  // the best set's num and den:
  //
  //   first scan   den bn - num bd                      better when < 0
  //   second scan  num (100 bd) - den (100 bn - 3 bd)   near when >= 0
  //
  // The second is 100 num bd + 3 den bd - 100 bn den, the compare with the
  // tolerance of 0.03 in integers. Half a tap on an inner level moves a ratio
  // by 0.015 at 60 taps a level, and two sets by 0.03. A set only counts with den > 0, so den is at most 1024,
  // 100 bn - 3 bd lies within +-463872 and the difference within +-9.5e8,
  // which WIDE bits hold. num and den are taken two radix-4 digits a cycle
  // into a carry-save sum of their own, the two sums are joined, and the
  // sign comes from a carry tree, so that no cycle holds a long carry chain.

  // Radix-4 digit of {b[2i+1], b[2i], b[2i-1]} as {negative, two, one}, negated by flip
  function automatic logic [2:0] booth(input logic [2:0] bits, input logic flip);
    booth[0] = bits[1] ^ bits[0];
    booth[1] = (bits[2] && !bits[1] && !bits[0]) || (!bits[2] && bits[1] && bits[0]);
    booth[2] = bits[2] ^ flip;
  endfunction

  // Digit times the multiplicand, less one when negative
  function automatic logic [WIDE-1:0] row(input logic [2:0] digit, input logic [WIDE-1:0] value);
    row = ((digit[0] ? value : '0) | (digit[1] ? value << 1 : '0)) ^ {WIDE{digit[2]}};
  endfunction

  // Three rows to two, {carry, sum}
  function automatic logic [2*WIDE-1:0] compress(input logic [WIDE-1:0] a, b, c);
    compress = {(a & b | a & c | b & c) << 1, a ^ b ^ c};
  endfunction

  function automatic logic [2*WIDE-1:0] compress4(input logic [WIDE-1:0] a, b, c, d);
    logic [2*WIDE-1:0] first;
    first     = compress(a, b, c);
    compress4 = compress(first[WIDE-1:0], first[2*WIDE-1:WIDE], d);
  endfunction

  // sum x 16 + two digits times the multiplicand, with the negative digits' ones
  // in the low bits that the shift leaves free
  function automatic logic [2*WIDE-1:0] accumulate(input logic [WIDE-1:0] sum, carry,
                                                   input logic [2:0] high, low,
                                                   input logic [WIDE-1:0] value);
    logic [WIDE-1:0]   shifted;
    logic [2*WIDE-1:0] first;
    shifted    = sum << 4;
    shifted[2] = high[2];
    shifted[0] = low[2];
    first      = compress(row(high, value) << 2, row(low, value), shifted);
    accumulate = compress(first[WIDE-1:0], first[2*WIDE-1:WIDE], carry << 4);
  endfunction

  // Sign of a + b, its carry from a Kogge-Stone tree
  function automatic logic sign_of(input logic [WIDE-1:0] a, b);
    logic [WIDE-2:0] generate_, propagate;
    generate_ = a[WIDE-2:0] & b[WIDE-2:0];
    propagate = a[WIDE-2:0] ^ b[WIDE-2:0];
    for (int span = 1; span < WIDE - 1; span *= 2)
      for (int i = WIDE - 2; i >= span; i--) begin
        generate_[i] = generate_[i] || (propagate[i] && generate_[i - span]);
        propagate[i] = propagate[i] && propagate[i - span];
      end
    sign_of = a[WIDE-1] ^ b[WIDE-1] ^ generate_[WIDE-2];
  endfunction

  logic [16:0] num_bits, den_bits;

  assign num_bits = {16'(smallest), 1'b0};
  assign den_bits = {16'(half_span[6]), 1'b0};

  logic choosing, ratio_ok, keep_best, keep_chosen, load_scale;

  assign choosing    = state == TRIM_SEARCH && search_step == CHOOSE;
  assign ratio_ok    = best_valid && best_above;
  assign keep_best   = choosing && candidate_valid && !candidate_final && candidate_positive
                    && (!best_valid || negative);
  assign keep_chosen = choosing && candidate_valid && candidate_final && candidate_positive
                    && !negative && (candidate_above || !ratio_ok) && candidate_wider;
  assign load_scale  = choosing && !candidate_valid && candidate_final;

  // ----------------------------------------------------------------------------
  // Trim verdict
  // ----------------------------------------------------------------------------

  logic span_ok;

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
      pick0          <= '0;
      pick1          <= '0;
      pick2          <= '0;
      pick3          <= '0;
      search_step    <= '0;
      search_final   <= 1'b0;
      search_hold    <= 1'b0;
      search_done    <= 1'b0;
      candidate_valid <= 1'b0;
      candidate_final <= 1'b0;
      candidate_last <= 1'b0;
      best_valid     <= 1'b0;
      chosen_valid   <= 1'b0;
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
              state         <= TRIM_SEARCH;
              bisecting     <= 1'b0;
              pick0         <= '0;
              pick1         <= '0;
              pick2         <= '0;
              pick3         <= '0;
              search_step   <= '0;
              search_final  <= 1'b0;
              search_hold   <= 1'b0;
              search_done   <= 1'b0;
              candidate_valid <= 1'b0;
              candidate_final <= 1'b0;
              candidate_last  <= 1'b0;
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

        // search: last level innermost, two scans with a held cycle between,
        // so that the scaled best is ready for the second
        TRIM_SEARCH: begin
          search_step <= (search_step == CHOOSE) ? '0 : search_step + 3'd1;
          if (search_step == CHOOSE) begin
            if (keep_best) best_valid <= 1'b1;
            if (keep_chosen) begin
              chosen_valid <= 1'b1;
              ratio_num    <= {{3{candidate_num[13]}}, candidate_num, 1'b0};
              ratio_den    <= {candidate_den[11], candidate_den, 1'b0};
            end
            if (candidate_valid && candidate_last) state <= TRIM_FINISH;

            candidate_valid <= !search_hold && !search_done;
            candidate_final <= search_final;
            candidate_last  <= search_final && last_candidate;
            if (search_hold) begin
              search_hold <= 1'b0;
            end else if (last_candidate && search_final) begin
              search_done <= 1'b1;
            end else if (last_candidate) begin
              search_final <= 1'b1;
              search_hold  <= 1'b1;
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
  // Each of these is written before it is read, so none takes a reset. The
  // search stages load on every cycle and settle one after another, because
  // the picks hold for the six cycles of a candidate.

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

    if (state == TRIM_MEASURE && !bisecting) sums[index] <= 10'(low0) + 10'(low1);

    // full scale, from code 0 on outp to code 31 on outn
    reference  <= 11'(sums[REF_P]) + 11'(sums[REF_N]);
    full_reach <= $signed({1'b0, reference}) - $signed({2'b00, sums[TOP]});
    full_span  <= 13'sd2 * (13'(full_reach) - $signed({3'b000, sums[LOWEST]}));
    span_low   <= full_span >= $signed({2'b00, full_scale_min});
    span_high  <= full_span <= $signed({2'b00, full_scale_max});

    // search, held outside it
    if (state == TRIM_SEARCH) begin
      // candidate stages
      selected0        <= sum0;
      selected1        <= sum1;
      selected2        <= sum2;
      selected3        <= sum3;
      upper            <= $signed({1'b0, reference}) - $signed({2'b00, selected0});
      rise1            <= $signed({1'b0, selected0}) - $signed({1'b0, selected1});
      rise2            <= $signed({1'b0, selected3}) - $signed({1'b0, selected2});
      selected3_next   <= selected3;
      half_span[3]     <= upper - $signed({2'b00, selected3_next});
      rise1_next       <= rise1;
      rise2_next       <= rise2;
      inner1           <= 13'(half_span[3]) + 13'(2 * 13'(rise1_next));
      outer1           <= 13'(half_span[3]) - 13'(2 * 13'(rise1_next));
      inner2           <= 13'(half_span[3]) + 13'(2 * 13'(rise2_next));
      outer2           <= 13'(half_span[3]) - 13'(2 * 13'(rise2_next));
      half_span[4]     <= half_span[3];
      term1            <= 14'(inner1) + 14'(2 * 14'(inner1));
      term2            <= 14'(outer1) - 14'(2 * 14'(inner1));
      term3            <= 14'(inner2) + 14'(2 * 14'(inner2));
      term4            <= 14'(outer2) - 14'(2 * 14'(inner2));
      half_span[5]     <= half_span[4];
      order            <= {term3 <= term4, term2 <= term4, term2 <= term3,
                           term1 <= term4, term1 <= term3, term1 <= term2};
      held1            <= term1;
      held2            <= term2;
      held3            <= term3;
      held4            <= term4;
      half_span[6]     <= half_span[5];

      // candidate in the compare
      if (choosing) begin
        candidate_codes    <= {code3, code2, code1, code0};
        candidate_num      <= smallest;
        candidate_den      <= half_span[6];
        candidate_positive <= half_span[6] > 0;
        for (int i = 0; i < 8; i++) begin
          num_digits[i] <= booth(num_bits[2*i +: 3], !search_final);
          den_digits[i] <= booth(den_bits[2*i +: 3], search_final);
        end
      end else if (search_step <= DIGITS_LAST) begin
        for (int i = 2; i < 8; i++) begin
          num_digits[i] <= num_digits[i-2];
          den_digits[i] <= den_digits[i-2];
        end
      end
      candidate_wider <= !chosen_valid || 14'($signed({candidate_den, 1'b0})) > ratio_den;

      // 100 num - 93 den as 100 (num - den) + 7 den
      above_diff                <= 15'(candidate_num) - 15'(candidate_den);
      above_seven               <= 15'(8 * 15'(candidate_den)) - 15'(candidate_den);
      {above_carry, above_sum}  <= compress4(WIDE'(above_diff) <<< 6, WIDE'(above_diff) <<< 5,
                                             WIDE'(above_diff) <<< 2, WIDE'(above_seven));
      if (search_step == SIGN) candidate_above <= !sign_of(above_sum, above_carry);

      // products, see the ratio compare
      if (choosing) begin
        num_sum   <= '0;
        num_carry <= '0;
        den_sum   <= '0;
        den_carry <= '0;
      end else if (search_step <= DIGITS_LAST) begin
        {num_carry, num_sum} <= accumulate(num_sum, num_carry, num_digits[7], num_digits[6],
                                           WIDE'(scale_den));
        {den_carry, den_sum} <= accumulate(den_sum, den_carry, den_digits[7], den_digits[6],
                                           WIDE'(scale_num));
      end
      if (search_step == COMBINE)
        {total_carry, total_sum} <= compress4(num_sum, num_carry, den_sum, den_carry);
      if (search_step == SIGN)
        negative <= sign_of(total_sum, total_carry);

      // best set, or its num and den scaled for the second scan
      scale_den24 <= 18'(16 * 18'(scale_den)) + 18'(8 * 18'(scale_den));
      scale_num24 <= 18'(16 * 18'(scale_num)) + 18'(8 * 18'(scale_num));
      scale_den3  <= 18'(2 * 18'(scale_den)) + 18'(scale_den);
      scale_den25 <= scale_den24 + 18'(scale_den);
      scale_num25 <= scale_num24 + 18'(scale_num);
      scale_near  <= 20'(4 * 20'(scale_num25)) - 20'(scale_den3);
      if (keep_best) begin
        best_above <= candidate_above;
        scale_den  <= 18'(candidate_den);
        scale_num  <= 20'(candidate_num);
      end else if (load_scale) begin
        scale_den  <= 18'(4 * 18'(scale_den25));
        scale_num  <= scale_near;
      end
      if (keep_chosen) chosen_codes <= candidate_codes;
    end
  end

endmodule
