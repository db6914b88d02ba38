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
  // Ratio of one candidate set
  // ----------------------------------------------------------------------------
  // A level is 2 sum - R on outp and R - 2 sum on outn, with R the sum of the
  // two reference points. With a = V3 - V0 the ratio is
  // min(3 ES1, 2 - 3 ES1, 3 ES2, 2 - 3 ES2). Each pair of terms lies
  // symmetric about 1, so on halves of the levels
  //
  //   h      = a / 2 = R - s0 - s3
  //   w1     = h + 3 (s0 - s1)
  //   w2     = h + 3 (s3 - s2)
  //   p      = max(|w1|, |w2|)
  //   ratio  = (h - 2 p) / h
  //
  // A set only counts with h > 0. A sum is at most 512, so h lies within
  // +-1024 and p is at most 2048.
  //
  // The first scan keeps the best ratio, a smaller p / h. With bh and bp the
  // best set's h and p, a set is better when p bh - h bp < 0. The second scan
  // keeps the widest set with a ratio of at least best - 0.03 and, when the
  // best reaches 0.93, of at least 0.93. The larger of the two bounds is
  // chosen once between the scans, and a set passes when
  //
  //   best - 0.03   h (200 bp + 3 bh) - p (200 bh) >= 0
  //   0.93          h (7 bh) - p (200 bh)          >= 0
  //
  // Both compares are the sign of p wp - h wh, with wp = bh and wh = bp in the
  // first scan and the negated weights of the bound in the second. Neither
  // scan replaces its set on a tie, so the first of equal sets is kept. The
  // product is built from the low bits of p and h upwards, one add a cycle,
  // and halved after each bit, so that the accumulator needs only the
  // weights' width. The final sign is the sign of the whole difference.

  localparam int WIDTH      = 21;
  localparam int BITS       = 12;
  localparam int LAST_STEP  = 48;
  localparam int HORNER_END = 63;

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  logic [1:0]              pick0, pick3;
  logic [2:0]              pick1, pick2;
  logic [5:0]              step;
  logic                    second_scan, between, search_done;
  logic                    best_valid, best_above, best_high, chosen_valid;
  logic                    wider, keep, larger, sign;

  logic signed [WIDTH-1:0] accumulator;
  logic [BITS-1:0]         half_span, peak;
  logic signed [19:0]      weight_half;
  logic signed [18:0]      weight_peak;

  logic [1:0]              kept_pick0, kept_pick3;
  logic [2:0]              kept_pick1, kept_pick2;
  logic signed [13:0]      kept_ratio;
  logic signed [11:0]      kept_half;

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------

  assign ratio_ok     = best_valid && best_above;
  assign ratio_num    = {{3{kept_ratio[13]}}, kept_ratio, 1'b0};
  assign ratio_den    = {kept_half[11], kept_half, 1'b0};
  assign chosen_codes = {5'd28 + 5'(kept_pick3), 5'd18 + 5'(kept_pick2),
                         5'd8 + 5'(kept_pick1), 3'd0, kept_pick0};

  // ----------------------------------------------------------------------------
  // Sums
  // ----------------------------------------------------------------------------
  // The candidates of each level are a ring that turns on every clock, so that
  // no place needs a hold. A ring of n places shows slot k at its head when
  // its count modulo n is k, and it takes a slot at its tail at the same
  // count. A stored sum waits in pending for its slot, at most five cycles,
  // and stores come a whole bisection apart. The two reference sums are plain
  // registers.

  logic [9:0] ring0 [4];
  logic [9:0] ring1 [5];
  logic [9:0] ring2 [5];
  logic [9:0] ring3 [4];
  logic [9:0] reference_p, reference_n, pending, stored;
  logic [1:0] count4, pending_group;
  logic [2:0] count5, pending_slot;
  logic       pending_valid;
  logic       write0, write1, write2, write3;
  logic [9:0] picked0, picked1, picked2, picked3;

  assign stored = 10'(low0) + 10'(low1);
  assign write0 = pending_valid && pending_group == 2'd0 && pending_slot == 3'(count4);
  assign write1 = pending_valid && pending_group == 2'd1 && pending_slot == count5;
  assign write2 = pending_valid && pending_group == 2'd2 && pending_slot == count5;
  assign write3 = pending_valid && pending_group == 2'd3 && pending_slot == 3'(count4);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count4        <= '0;
      count5        <= '0;
      pending_valid <= 1'b0;
    end else begin
      count4 <= count4 + 2'd1;
      count5 <= (count5 == 3'd4) ? 3'd0 : count5 + 3'd1;
      if (store && index < 5'd18)                      pending_valid <= 1'b1;
      else if (write0 || write1 || write2 || write3)   pending_valid <= 1'b0;
    end
  end

  always_ff @(posedge clk) begin
    if (store) begin
      pending <= stored;
      if (index < 5'd4) begin
        pending_group <= 2'd0;
        pending_slot  <= 3'(index);
      end else if (index < 5'd9) begin
        pending_group <= 2'd1;
        pending_slot  <= 3'(index - 5'd4);
      end else if (index < 5'd14) begin
        pending_group <= 2'd2;
        pending_slot  <= 3'(index - 5'd9);
      end else begin
        pending_group <= 2'd3;
        pending_slot  <= 3'(index - 5'd14);
      end
      if (index == 5'd18) reference_p <= stored;
      if (index == 5'd19) reference_n <= stored;
    end

    for (int i = 0; i < 3; i++) ring0[i] <= ring0[i + 1];
    for (int i = 0; i < 4; i++) ring1[i] <= ring1[i + 1];
    for (int i = 0; i < 4; i++) ring2[i] <= ring2[i + 1];
    for (int i = 0; i < 3; i++) ring3[i] <= ring3[i + 1];
    ring0[3] <= write0 ? pending : ring0[0];
    ring1[4] <= write1 ? pending : ring1[0];
    ring2[4] <= write2 ? pending : ring2[0];
    ring3[3] <= write3 ? pending : ring3[0];

    // picked sums, caught as they pass the heads
    if (count4 == pick0)       picked0 <= ring0[0];
    if (count5 == pick1)       picked1 <= ring1[0];
    if (count5 == pick2)       picked2 <= ring2[0];
    if (count4 == pick3)       picked3 <= ring3[0];
  end

  // ----------------------------------------------------------------------------
  // Steps of a candidate
  // ----------------------------------------------------------------------------
  // Each step is decoded a cycle ahead into registered selects and a
  // registered second operand, already inverted for a subtraction, so that the
  // adder's cycle holds only the choice of the first operand.
  //
  //   0, 1      R, while the picked sums are caught
  //   5, 6      h
  //   7         span against the kept set
  //   8 to 22   w1, w2 and p
  //   23 to 46  product, two steps a bit of p and h
  //   47, 48    decision, h - 2 p and the next set
  //
  // The compare of |w2| with p leaves its sign in a register, and p takes
  // |w2| a step later, so that no sign from the adder drives an enable.

  // Horner steps between the scans: four sums of bh and bp times 8-bit
  // constants, two steps a bit, the first of each pair on bh
  logic [1:0] horner;
  logic [2:0] horner_bit;
  logic [7:0] times_half, times_peak;
  logic       near_form;

  assign horner     = step[5:4];
  assign horner_bit = 3'd7 - step[3:1];
  assign near_form  = !best_above || best_high;

  always_comb begin
    case (horner)
      2'd0:    {times_half, times_peak} = {8'd7, 8'd200};
      2'd1:    {times_half, times_peak} = {8'd1, 8'd50};
      2'd2:    {times_half, times_peak} = near_form ? {8'd3, 8'd200} : {8'd7, 8'd0};
      default: {times_half, times_peak} = {8'd200, 8'd0};
    endcase
  end

  // p and h as they stand after the step in the adder, which may turn or
  // replace them
  logic                    shifting, copying;
  logic [BITS-1:0]         peak_next, half_next;
  logic                    multiplying, last_candidate;

  assign peak_next      = shifting ? {peak[0], peak[BITS-1:1]}
                        : copying  ? accumulator[BITS-1:0]
                        :            peak;
  assign half_next      = shifting ? {half_span[0], half_span[BITS-1:1]} : half_span;
  assign multiplying    = !between && step >= 6'd23 && step <= 6'd46;
  assign last_candidate = pick0 == 2'd3 && pick1 == 3'd4 && pick2 == 3'd4 && pick3 == 2'd3;

  logic                    zero_next, double_next, absolute_next, subtract, strict, shift_next;
  logic signed [WIDTH-1:0] operand;

  always_comb begin
    zero_next     = 1'b0;
    double_next   = 1'b0;
    absolute_next = 1'b0;
    subtract      = 1'b0;
    strict        = 1'b0;
    shift_next    = 1'b0;
    operand       = '0;
    if (between) begin
      if (!step[0]) begin
        zero_next   = step[3:1] == 3'd0;
        double_next = step[3:1] != 3'd0;
        subtract    = horner[1];
        if (times_half[horner_bit]) operand = WIDTH'(weight_peak);
      end else begin
        subtract = 1'b1;
        if (times_peak[horner_bit]) operand = WIDTH'(weight_half);
      end
    end else if (multiplying) begin
      if (step[0]) begin
        zero_next = step == 6'd23;
        if (peak_next[0]) operand = WIDTH'(weight_peak);
      end else begin
        subtract   = 1'b1;
        shift_next = 1'b1;
        if (half_next[0]) operand = WIDTH'(weight_half);
      end
    end else begin
      case (step)
        6'd0:  begin zero_next = 1'b1;     operand = WIDTH'(reference_p);                 end
        6'd1:  begin                       operand = WIDTH'(reference_n);                 end
        6'd5:  begin subtract = 1'b1;      operand = WIDTH'(picked0);                     end
        6'd6:  begin subtract = 1'b1;      operand = WIDTH'(picked3);                     end
        6'd7:  begin subtract = 1'b1;      operand = WIDTH'(kept_half);  strict = 1'b1;   end
        6'd8:  begin zero_next = 1'b1;     operand = WIDTH'($signed(half_span));          end
        6'd9:  begin                       operand = WIDTH'(picked0);                     end
        6'd10: begin                       operand = WIDTH'({picked0, 1'b0});             end
        6'd11: begin subtract = 1'b1;      operand = WIDTH'(picked1);                     end
        6'd12: begin subtract = 1'b1;      operand = WIDTH'({picked1, 1'b0});             end
        6'd14: begin zero_next = 1'b1;     operand = WIDTH'($signed(half_span));          end
        6'd15: begin                       operand = WIDTH'(picked3);                     end
        6'd16: begin                       operand = WIDTH'({picked3, 1'b0});             end
        6'd17: begin subtract = 1'b1;      operand = WIDTH'(picked2);                     end
        6'd18: begin subtract = 1'b1;      operand = WIDTH'({picked2, 1'b0});             end
        6'd13, 6'd19: absolute_next = 1'b1;
        6'd20: begin subtract = 1'b1;      operand = WIDTH'(peak);                        end
        6'd21: begin                       operand = WIDTH'(peak);                        end
        6'd47: begin zero_next = 1'b1;     subtract = 1'b1; operand = WIDTH'(peak_next);  end
        6'd48: begin double_next = 1'b1;   operand = WIDTH'($signed(half_span));          end
        default: ;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Shared adder
  // ----------------------------------------------------------------------------
  // The absolute value takes the inverted total and a carry when the total is
  // negative. The span compare on step 7 takes no carry, so that its sign
  // tests for a strictly wider set. Signs that only set a flag are taken from
  // a register a step later.

  logic                    running, use_zero, use_double, negate, carry;
  logic [5:0]              executing;
  logic                    executing_between;
  logic signed [WIDTH-1:0] operand_b, operand_a, result;

  assign operand_a = use_zero   ? '0
                   : use_double ? accumulator <<< 1
                   : negate     ? ~accumulator
                   :              accumulator;
  assign result    = operand_a + operand_b + WIDTH'(carry || negate);

  always_ff @(posedge clk) begin
    running           <= searching && !search_done && !start;
    executing         <= step;
    executing_between <= between;
    use_zero          <= zero_next;
    use_double        <= double_next;
    negate            <= absolute_next && result[WIDTH-1];
    shifting          <= shift_next;
    carry             <= subtract && !strict;
    operand_b         <= operand ^ {WIDTH{subtract}};
    accumulator       <= shifting ? result >>> 1 : result;
    sign              <= result[WIDTH-1];
  end

  // ----------------------------------------------------------------------------
  // Search steps
  // ----------------------------------------------------------------------------
  // The outputs take the reset, and a start clears the rest of the search
  // state with them.

  logic advance, turn1, turn2, turn3, positive, keep_now, last_step;

  assign advance   = searching && !search_done && !between && step == 6'(LAST_STEP);
  assign turn3     = advance && pick3 == 2'd3;
  assign turn2     = turn3 && pick2 == 3'd4;
  assign turn1     = turn2 && pick1 == 3'd4;
  assign positive  = !half_span[BITS-1] && half_span != '0;
  assign keep_now  = positive && (second_scan ? !accumulator[WIDTH-1] && wider
                                              : !best_valid || accumulator[WIDTH-1]);
  assign last_step = running && !executing_between && executing == 6'(LAST_STEP);
  assign copying   = running && !executing_between && executing == 6'd22 && larger;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      finished     <= 1'b0;
      best_valid   <= 1'b0;
      chosen_valid <= 1'b0;
      kept_ratio   <= '0;
      kept_half    <= '0;
    end else begin
      finished <= last_step && search_done;
      if (start) begin
        best_valid   <= 1'b0;
        chosen_valid <= 1'b0;
        kept_ratio   <= '0;
        kept_half    <= '0;
      end else if (last_step && keep) begin
        if (!second_scan) begin
          best_valid <= 1'b1;
        end else begin
          chosen_valid <= 1'b1;
          kept_ratio   <= result[13:0];
          kept_half    <= $signed(half_span);
        end
      end
    end
  end

  always_ff @(posedge clk) begin
    if (start) begin
      pick0       <= '0;
      pick1       <= '0;
      pick2       <= '0;
      pick3       <= '0;
      step        <= '0;
      second_scan <= 1'b0;
      between     <= 1'b0;
      search_done <= 1'b0;
    end else if (searching && !search_done) begin
      step <= step + 6'd1;

      if (between && step == 6'(HORNER_END)) begin
        between     <= 1'b0;
        second_scan <= 1'b1;
      end

      if (advance) begin
        step <= '0;
        if (last_candidate && second_scan) search_done <= 1'b1;
        if (last_candidate && !second_scan) between <= 1'b1;

        // last level innermost, every pick back at 0 after the last set
        pick3 <= turn3 ? 2'd0 : pick3 + 2'd1;
        if (turn3) pick2 <= turn2 ? 3'd0 : pick2 + 3'd1;
        if (turn2) pick1 <= turn1 ? 3'd0 : pick1 + 3'd1;
        if (turn1) pick0 <= pick0 + 2'd1;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Data registers
  // ----------------------------------------------------------------------------
  // None of these takes a reset, because each is written before it is read.

  always_ff @(posedge clk) begin
    // full scale, code 31 on outn less code 0 on outp, from any set of both
    if (running && !executing_between && executing == 6'd7 && pick0 == 2'd0 && pick3 == 2'd3)
      full_span <= {$signed(half_span), 1'b0};
    span_low  <= full_span >= $signed({2'b00, full_scale_min});
    span_high <= full_span <= $signed({2'b00, full_scale_max});

    if (running && !executing_between) begin
      case (executing)
        6'd6:  half_span <= result[BITS-1:0];
        6'd8:  wider     <= !chosen_valid || !sign;
        6'd14: peak      <= accumulator[BITS-1:0];
        6'd21: larger    <= !accumulator[WIDTH-1];
        6'd47: begin
          keep <= keep_now;
          if (keep_now && second_scan)
            {kept_pick0, kept_pick1, kept_pick2, kept_pick3} <= {pick0, pick1, pick2, pick3};
        end
        default: ;
      endcase

      if (copying) peak <= accumulator[BITS-1:0];

      // p and h turn through the product and are whole again after it
      if (shifting) begin
        peak      <= {peak[0], peak[BITS-1:1]};
        half_span <= {half_span[0], half_span[BITS-1:1]};
      end

      if (last_step && keep && !second_scan) begin
        weight_peak <= 19'($signed(half_span));
        weight_half <= 20'(peak);
      end
    end

    // bounds of the second scan
    if (running && executing_between) begin
      case (executing)
        6'd16: best_above  <= !sign;
        6'd31: best_high   <= !result[WIDTH-1];
        6'd47: weight_half <= result[19:0];
        6'd63: weight_peak <= result[18:0];
        default: ;
      endcase
    end
  end

endmodule
