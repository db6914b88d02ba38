// ==============================================================================
// tx_trim_search.sv  level sums, full scale and ratio search
// ==============================================================================

module tx_trim_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        store,
  input  logic [4:0]  index,
  input  logic [8:0]  low0,
  input  logic [8:0]  low1,
  input  logic        start,
  input  logic        searching,
  input  logic [10:0] full_scale_min,
  input  logic [10:0] full_scale_max,
  output logic        finished,
  output logic        ratio_ok,
  output logic        span_low,
  output logic        span_high,
  output logic signed [12:0] full_span,
  output logic [19:0] chosen_codes,
  output logic signed [17:0] ratio_num,
  output logic signed [13:0] ratio_den
);

  // ----------------------------------------------------------------------------
  // Trim points and search steps
  // ----------------------------------------------------------------------------

  localparam int POINTS = 20;
  localparam int REF_P  = 18;
  localparam int REF_N  = 19;
  localparam int LOWEST = 0;
  localparam int TOP    = 17;

  // Search: a candidate set every CANDIDATE_CYCLES, its ratio compare on the
  // next set's cycles
  localparam int         CANDIDATE_CYCLES = 7;
  localparam logic [2:0] DIGITS_LAST      = 3'd3;
  localparam logic [2:0] COMBINE          = 3'd4;
  localparam logic [2:0] SIGN             = 3'd5;
  localparam logic [2:0] CHOOSE           = 3'(CANDIDATE_CYCLES - 1);
  localparam int         WIDE             = 31;

  // Level code of trim points 0 to 17, as in the sequencer's point table
  function automatic logic [4:0] code(input logic [4:0] index);
    case (index)
      5'd0:  code = 5'd0;
      5'd1:  code = 5'd1;
      5'd2:  code = 5'd2;
      5'd3:  code = 5'd3;
      5'd4:  code = 5'd8;
      5'd5:  code = 5'd9;
      5'd6:  code = 5'd10;
      5'd7:  code = 5'd11;
      5'd8:  code = 5'd12;
      5'd9:  code = 5'd18;
      5'd10: code = 5'd19;
      5'd11: code = 5'd20;
      5'd12: code = 5'd21;
      5'd13: code = 5'd22;
      5'd14: code = 5'd28;
      5'd15: code = 5'd29;
      5'd16: code = 5'd30;
      5'd17: code = 5'd31;
      default: code = 5'd15;
    endcase
  endfunction

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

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

  assign code0 = code(5'(pick0));
  assign code1 = code(5'd4 + 5'(pick1));
  assign code2 = code(5'd9 + 5'(pick2));
  assign code3 = code(5'd14 + 5'(pick3));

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

  logic choosing, keep_best, keep_chosen, load_scale;

  assign choosing    = searching && search_step == CHOOSE;
  assign ratio_ok    = best_valid && best_above;
  assign keep_best   = choosing && candidate_valid && !candidate_final && candidate_positive
                    && (!best_valid || negative);
  assign keep_chosen = choosing && candidate_valid && candidate_final && candidate_positive
                    && !negative && (candidate_above || !ratio_ok) && candidate_wider;
  assign load_scale  = choosing && !candidate_valid && candidate_final;


  // finished is set a cycle ahead, on the step before CHOOSE, because the
  // candidate flags change only on CHOOSE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) finished <= 1'b0;
    else        finished <= searching && search_step == CHOOSE - 3'd1 && candidate_valid
                            && candidate_last;
  end

  // ----------------------------------------------------------------------------
  // Search steps
  // ----------------------------------------------------------------------------
  // Last level innermost, two scans with a held cycle between, so that the
  // scaled best is ready for the second.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pick0           <= '0;
      pick1           <= '0;
      pick2           <= '0;
      pick3           <= '0;
      search_step     <= '0;
      search_final    <= 1'b0;
      search_hold     <= 1'b0;
      search_done     <= 1'b0;
      candidate_valid <= 1'b0;
      candidate_final <= 1'b0;
      candidate_last  <= 1'b0;
      best_valid      <= 1'b0;
      chosen_valid    <= 1'b0;
      ratio_num       <= '0;
      ratio_den       <= '0;
    end else if (start) begin
      pick0           <= '0;
      pick1           <= '0;
      pick2           <= '0;
      pick3           <= '0;
      search_step     <= '0;
      search_final    <= 1'b0;
      search_hold     <= 1'b0;
      search_done     <= 1'b0;
      candidate_valid <= 1'b0;
      candidate_final <= 1'b0;
      candidate_last  <= 1'b0;
      best_valid      <= 1'b0;
      chosen_valid    <= 1'b0;
      ratio_num       <= '0;
      ratio_den       <= '0;
    end else if (searching) begin
      search_step <= (search_step == CHOOSE) ? '0 : search_step + 3'd1;
      if (search_step == CHOOSE) begin
        if (keep_best) best_valid <= 1'b1;
        if (keep_chosen) begin
          chosen_valid <= 1'b1;
          ratio_num    <= {{3{candidate_num[13]}}, candidate_num, 1'b0};
          ratio_den    <= {candidate_den[11], candidate_den, 1'b0};
        end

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
    end
  end

  // ----------------------------------------------------------------------------
  // Data registers
  // ----------------------------------------------------------------------------
  // Each of these is written before it is read, so none takes a reset. The
  // search stages load on every cycle and settle one after another, because
  // the picks hold for the six cycles of a candidate.

  always_ff @(posedge clk) begin
    if (store) sums[index] <= 10'(low0) + 10'(low1);

    // full scale, from code 0 on outp to code 31 on outn
    reference  <= 11'(sums[REF_P]) + 11'(sums[REF_N]);
    full_reach <= $signed({1'b0, reference}) - $signed({2'b00, sums[TOP]});
    full_span  <= 13'sd2 * (13'(full_reach) - $signed({3'b000, sums[LOWEST]}));
    span_low   <= full_span >= $signed({2'b00, full_scale_min});
    span_high  <= full_span <= $signed({2'b00, full_scale_max});

    // search, held outside it
    if (searching) begin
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
