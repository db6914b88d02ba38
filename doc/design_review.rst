.. ==============================================================================
.. design_review.rst  faults found in the plan and their cover
.. ==============================================================================

=======================
orodac design review
=======================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and reported faults with a failing case.
The table below gives each finding, its severity, the fix taken into the plan
and the test or run that covers it. A cover marked *not built yet* stands on
the pending list (``signoff/pending``) until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - Every launch flop clocked on ld0, which also opens window 0, so input 0
       moved while selected. At slow, window 0 kept about 75 ps and some
       streams had no legal sampling phase (about 24 symbol errors in 127).
     - Serious
     - Inputs 2 and 3 launch on ld0 and inputs 0 and 1 on ld180. The retimer
       has two ranks: rank 1 on one trained phase, rank 2 true and complement
       on ck(k+2).
     - clock_path bench (window spans, data-edge distance from pulse), lane at
       every corner
   * - R2
     - Rail-to-rail 25% pulses crossed near 0.33 V at slow, below the common
       node plus a threshold, so the current-source drain collapsed for about
       12 ps of every UI.
     - Serious
     - Adjacent pulses overlap by 10 to 15 ps with a high crossing, and the
       drain is held through every hand-over.
     - cml_mux_tran bench (lowest drain, notch depth and width), clocks bench
       (overlap, crossing), eye rows
   * - R3
     - Outer codes fixed at 0 and 31 cap the level-mismatch ratio at 0.935 on
       a perfect DAC, so 0.03 LSB of INL fails the row.
     - Serious
     - Trim picks all four codes, the outer ones among 0 to 3 and 28 to 31,
       to maximise the ratio of the measured levels. Systematic INL is held to
       0.1 LSB.
     - ratio unit tests, cocotb case needing code 30, rlm row over 16 seeds

   * - R4
     - A readback on ld90 with an alternating pattern saw only a stale interval
       of 10 to 25 ps, so training could leave a stream 14 ps from an edge.
     - Serious
     - Walking one in a single window, one trained rank-1 phase placed
       mid-window, the model's pass set confirmed on transistors.
     - cocotb cases and the lane's printed pass sets
   * - R5
     - No bias-settled signal reached the logic, so an open IREF could end in
       trim done with zero swing.
     - Serious
     - The bias step holds code 31 and requires outn below the tap nearest
       0.85 VDD in both polarities. Trim is flagged when full scale leaves its
       window.
     - cocotb cases IREF = 0, halved, nominal, and a bias start-up bench at
       slow
   * - R6
     - The model took only the retimer and static-mux delays, so a phase
       trained on it sampled 3 ps after a select edge on slow transistors.
     - Serious
     - Every clock and launch path delay is measured per corner for the
       weight-16 and weight-1 cells, and the lane confirms the phase.
     - clock_path bench, lane at slow and fast
   * - R7
     - Static levels with clocks running made the dac bench cost 270 to 540
       CPU minutes, beyond the CI limit.
     - Serious
     - DC operating points by alterparam, one run a sample, checked once
       against clocks-running levels at typical. Faults aim at short benches.
     - ``make cpu-times``, per-bench times in the CI log
   * - R8
     - The far end was held at 50 ohm while the near end spread.
     - Minor
     - Far-end passives spread with the corner. The fast swing keeps about
       10% margin.
     - swing bench prints the lowest pad and the current-source drain
   * - R9
     - Sixteen fins a unit gave 3.5% unit sigma at fast and cold.
     - Minor
     - 24 to 32 fins a unit, sized at the fast corner.
     - dac bench (unit gm/I) and the inl row at fast
   * - R10
     - A reset phase select with a select per stream could put a stream on its
       own pulse.
     - Minor
     - The two-rank retimer removes the per-stream select. Rank 1 resets to
       s = 2.
     - Icarus reset test
   * - R11
     - The transmitter edge was not budgeted. A linear channel estimate at slow
       gives eyes of 38, 30 and 18 mV for 15, 20 and 25 ps edges.
     - Minor
     - A 20-80% edge of 20 ps or faster at slow is a budget line.
     - lane and cml_mux_tran print the pad edge

2. Second review
================

A second reading of the plan found four more cases. Each was checked against
the design as built, as the table below states.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - For every phase s, the stream whose rank 2 follows ckr by 90 degrees
       receives rank-1 data 40 to 45 ps after ckr's phase, on its own rank-2
       edge. Fast parts take the new bit and slow parts the old one.
     - Serious
     - A latch after rank 1, transparent while ckr is low, is switched into
       that stream only (input lat of the retimer), and its window shift is
       set to match.
     - rows retimer_latch and retimer_bits (retimer_tran bench at every
       corner), lane
   * - S2
     - Return loss judged at mid code hides the idle branches' internal
       nodes, which connect to the lower pad at code 31.
     - Serious
     - The return_loss bench runs codes 0, 15 and 31 and reports the lowest.
     - return_loss bench and row (11.79 dB at slow since the output-stage
       change)
   * - S3
     - Readback flops on a load phase have a deadline before the select edge,
       so only two phases may pass and the middle of two is undefined.
     - Serious
     - A capture flop on ckb, chosen by s like ckr, holds rank 1 for the kit
       flop (D2). The logic keeps the middle of three passing phases, and of
       two, or of the middle two of four, the one with the larger model
       margin.
     - clock_path readback sweep (0 readback errors at every s and corner),
       cocotb cases with two and four passing phases
   * - S4
     - No row checks the transfer from the routed logic's word clock to the
       launch flops on ld0 and ld180.
     - Serious
     - Not built yet. The logic's outputs will be constrained by the
       divider's simulated delays at each corner.
     - listed as pending (logic flow)

3. Review of the first lane and of the output-stage change
==========================================================

The first transistor lane was read as a designer reads a lane: netlists,
far-end eyes and the figures of its sign-off run. Its findings changed the
output stage and the DAC cell, and the changed plan was reviewed again. The
table below gives both sets of findings with their fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - At slow the three-device stack (data pair, pulse switch, current
       source) shares 0.46 V, so the data devices sit in triode and hang
       370 to 480 fF of the idle branches on each pad. Return loss was 3.7,
       3.1 and 4.2 dB and the upper and lower eyes differed.
     - Serious
     - Two-input ANDs gate dk and dkb with pk, and one switch a side sits
       directly on the cell's current source. A bridged T-coil hides the DAC
       node from the pad.
     - return_loss at codes 0, 15 and 31 and swing at every corner, eye rows
   * - L2
     - The FFE presets zero-forced the channel alone for a 20 ps edge and
       ignored the transmitter's own pulse and pad load, so 9.9 mV of eye
       was left at typical.
     - Serious
     - The model chooses the preset at each corner from the transistor pulse
       response, and the lane uses the preset that the logic applies.
     - model bench (chosen preset), model_agreement
   * - L3
     - The hand-over notch at slow was 15.6% deep and 21.8 ps wide.
     - Serious
     - The overlap is specified at the switch gates (D1).
     - cml_mux_tran at every corner, equal and different data
   * - D1
     - With the gating ANDs in the path, the overlap at the switch gates is
       the pulse overlap less the AND's rise-fall skew. 8 ps at the gates
       gave a 17.5% notch and a 0.182 V source drain at slow.
     - Serious
     - 12 to 16 ps of overlap at the switch gates at every corner, gate
       edges of 10 ps or faster, balanced ANDs, the pulse end tuned with the
       AND in the path.
     - cml_mux_tran prints overlap at the gates, lowest drain and notch
   * - D2
     - r1 changes at ckr plus the rank-1 delay, and ckr steps 40 ps with s,
       so any readback edge fixed to one phase falls within 20 ps of r1's
       change for some s and splits the pass set.
     - Serious
     - A capture flop on ckb = ck(90(s+2)), selected by s like ckr, with a
       load-rate enable from ld0 or from a load phase retimed on ck180, and
       the kit flop on the load clock behind it.
     - clock_path readback sweep, model rank-1 table, cocotb cases with two
       and four passing phases, lane pass sets
   * - D3
     - Each pulse drives 62 unit AND inputs (dk and dkb of 31 units), twice
       the load first listed, so its edges slowed and the gates crossed
       lower.
     - Minor
     - The pulse generator is sized for 62 unit inputs.
     - clocks bench with the real load

4. Review of the swing trim
===========================

The far-end eye missed 25 mV at fast by 1.8 mV with a fixed 8 mA, which gave
0.340 Vppd into the fast corner's terminations and 0.432 Vppd at slow. The
plan then trimmed the full-scale current at start-up, took the model's levels
as the comparator reads them, moved the mismatch run to DC points and ran
independent block simulations side by side. One reviewer who had no part in
the change worked it through with the requirements and the whole plan. The
table gives each finding and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - W1
     - outn moves by 16 of the 62 units of the differential full scale
       between codes 15 and 31. A target taken as 16/31 of the swing asked
       for 392 taps where 203 were read at typical, so every corner ended
       flagged at code 31.
     - Serious
     - The target is 16/62 of the swing, a fixed count of ladder steps.
     - unit test of the code arithmetic on the three corners' model
       parameters, cocotb cases of the swing step at each corner
   * - W2
     - The DAC node swings 6 to 7% more than the far end, because the coil's
       pad half and the channel's DC resistance lie behind it. A target set
       at the node left the far end at 0.363 to 0.394 Vppd.
     - Serious
     - The target is set for the far end, 108 ladder steps where the node
       alone needs 101.
     - swing bench prints the DAC node's and the far end's swing at the
       trimmed code at every corner, eye rows
   * - W3
     - The trim-path run took its second decision 0.64 ns after the swap,
       where the sequencer allows 11.5 ns, and reported the sense node, so
       part of the hold capacitor's previous voltage remained in the gap
       between clocked and DC levels.
     - Serious
     - The model's levels move away from DC only where a trim-path run with
       the sequencer's timing, a settled bias and a probe on the DAC node
       shows a gap. That run showed 1.0 to 2.0 mV at the DAC node, from
       the overlap of adjacent quarter pulses, so the model takes levels
       with clocks running (design note 40). The DC levels of the mismatch
       run are checked against levels with clocks running at typical and
       fast.
     - trim_path at every corner, dac bench's check at typical and fast
   * - W4
     - At the trimmed current at fast the conducting switch keeps only 0.14
       to 0.15 V, and a switch small enough to restore 0.20 V leaves the
       slow corner's source drain near 0.18 V.
     - Moderate
     - The 0.20 V figure is no longer held. Systematic INL within 0.1 LSB,
       return loss and the pad edge are held at the trimmed code.
     - swing, return_loss and cml_mux_tran at fast at the trimmed code
   * - W5
     - At 0.6 IREF at slow the swing step stops at code 31 with 0.358 Vppd,
       inside the full-scale window, so the level trim ends done where the
       logic case expected its range flag.
     - Minor
     - A weak IREF ends with the swing flag set and the levels trimmed, a
       halved IREF with both flags set.
     - cocotb cases at 0.6 and 0.5 IREF

5. Review of the logic for the flow
===================================

A trial of the kit's stock OpenROAD flow on the logic as it stood after the
swing trim showed that it could neither close timing nor fit the flow's
budget. The plan then rebuilt the logic for the flow, and one reviewer who
had no part in the change worked it through with the requirements, the whole
plan and the trial's reports. The table gives the trial's finding, the
review's findings and their cover.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T8
     - The stock flow on the first RTL gave 35,207 cells and 1,603 flops,
       and -2.5 ns of setup slack at the slow corner. The FFE's 96 signed
       products and 32 divisions by 62 took 2.34 ns of a 1.28 ns word
       cycle, and the trim's ratio search 3.1 ns of a 0.64 ns load cycle.
       The trial took 2.1 CPU hours without finishing. The 40 flops on the
       falling load edge each got an inverter outside the clock tree.
     - Serious
     - The FFE takes its products from a table kept as 62q + r. Its sixteen
       lanes on the load clock take the two halves of a word in turn, over
       five load stages and with the latency of a word-wide FFE over two
       word cycles. The ratio search runs on one shared adder, one add a
       load cycle and a candidate every 49. Data-path flops take a
       synchronous reset or none.
       The launch banks run on rising edges of their own bank clocks.
     - flow bench (four rows), cell count and CPU time in the datasheet,
       logic bench with every case it had
   * - V1
     - The trial's tree on the load clock is three levels of buffers, 212 to
       256 ps deep at slow, and the logic flop's clock-to-output is 100 to
       113 ps, so a bank launched from the main tree needs 332 to 378 ps of
       a 320 ps budget before wire, setup and derate.
     - Serious
     - The bank flops run on bank_ck0 and bank_ck180, copies of ld0 and
       ld180 from the divider on short trees of their own, so each budget
       pays one buffer level and the flop. The main tree's depth falls on
       the hand-over into the banks, which has a whole load cycle.
     - flow bench's read-back of the launch banks at slow and fast
       (datasheet 7.7)
   * - V2
     - The trim's finish loads the level codes, and the host writes presets,
       while the FFE drives the pads, so a table rebuilt in place would be
       read half-written for several words.
     - Serious
     - The table is built in a shadow copy on the load clock and copied whole
       on a word edge only while no entry is being built.
     - logic case trim_and_preset_while_data_flows (every code from the old
       or the new map, one switch each), Icarus test of every table entry
   * - V3
     - The ratio search already took one candidate every two load cycles, so
       splitting a candidate over five or six cycles without a new time-out
       ends every nominal trim in the time-out.
     - Serious
     - A candidate every 49 load cycles on one shared adder, with the same
       exact compares and tie rules, and the trim time-out reset to 56,320
       load periods from 4,980 of measurement and 39,265 of search.
     - nominal logic cases at every corner, logic case
       equal_ratios_and_widths_keep_the_first
   * - V4
     - 15 CPU minutes and 10,000 cells were both low for the flow.
     - Serious
     - The flow's budget is set from a measurement on the rebuilt logic.
     - datasheet section 7.7 (cells, area, step times, peak memory)

6. Review of the landed trim and the clock path
===============================================

With every binding row met on schematic, two reviewers who had no part in
the design read the landed circuits, logic, model and benches, one the swing
step at its limits and one the clock path, the readback and the hand-over
into the launch flops. The changes they asked for went to a third reviewer
(U1 to U3). The table gives the findings and their cover. A cover marked
*open* has not been built yet and stands on the pending list or in the work
that follows.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1
     - At slow the rank-1 samples of s = 0 to 3 lie +54.6, -65.7, -25.6 and
       +14.3 ps from their window centres with a 74.3 ps half window, so the
       transistor readback reads windows 0, 1, 1, 1. Training expects window
       0 at every phase, so only s = 0 would pass on transistors and the
       logic would lock on 19.7 ps of margin where s = 3 has 60 ps.
     - Serious
     - The windows that training expects come from the transistors at every
       corner, and the model takes each phase's window from the clock-path
       run of its corner.
     - readback_window resets to windows 1, 1, 1, 1, which the clock-path
       runs read at every corner, and the logic bench's reset case checks
       it against every corner's parameters; the model takes the windows
       and the transistor pass set from the clock-path run's readback, and
       its parameter check fails on a missing or out-of-range window or a
       missing pass mask (tests/test_plant.py). The logic bench's
       nominal_model cases train on each corner's measured windows and end
       with the transistor readback's pass mask and the phase that the
       lane then runs. The readback rows at slow, clock_readback_errors
       and clock_readback_model (the transistor windows and pass set equal
       to the model's equations on the same run), and the lane's
       transistor, model and logic pass sets and windows side by side
   * - T2
     - The capture margin pools rank 1 over every phase. At s = 1 at slow
       stream 2 reaches rank 1 8.4 ps before ckr, inside its setup, and one
       late resolution there turns 46.9 ps into -40.1 ps with the retimer's
       wires doubled.
     - Serious
     - Rank-1 delays per phase, runts filtered on ckr, the capture setup
       subtracted, errors counted at legal phases only, and a setup
       allowance in the model's legal test.
     - The model's legal test gives up the rank-1 setup time of the
       retimer bench's sweep at each corner, so s = 1 fails at slow in the
       model as on transistors (tests/test_plant.py, the logic bench's
       nominal_model_slow case, and a model test that a sample inside the
       allowance fails its phase in tests/test_readback.py). The
       clock-path bench takes rank-1 delays per phase from that phase's
       load period, filters runts on ckr and ckb, subtracts the capture's
       setup from the readback's leaf bench at each corner and counts
       errors at legal phases only (tests/test_readback.py). The one-block
       doubled-wire runs at slow for the divider and the retimer keep
       every legal phase's margin and read without error; the loss sat at
       the illegal s = 1 (doc/results/wire_blocks.rst, design note 55)
   * - T3
     - The enable margin is measured against zero, but a leaf run at slow
       takes a ckb edge with en falling 25.3 ps before it, so the real slack
       at s = 0 is under 14 ps, and 0 to 5.5 ps with the readback's wires
       doubled.
     - Serious
     - The margin is measured against the capture's requirement at each
       corner, and the enable of s = 0 is retimed where it falls short.
     - The readback's leaf bench gives the capture's setup and hold for r1
       and for both enable edges at each corner; the clock-path bench
       charges every phase's enable edges against them
       (readback_enable_margin_s*_ps, datasheet section 4) and prints their
       distance from every ckb edge. The enable of s = 0 is retimed on
       ck270, and at slow every legal phase keeps 15.0 ps or more (design
       note 53). The readback sweep at slow with the readback's wires
       doubled is in doc/results/wire_blocks.rst
   * - T4
     - The logic's load clock had no source of its own, a tree hung on ld0
       would load the launch-bank driver, and a constraint on the load clock
       alone would time the ld180 bank over 640 ps where it has 320. The
       word clock's delay after ld0 was not measured.
     - Serious
     - The divider drives lclk, bank_ck0 and bank_ck180 from inverter chains
       of their own, loaded with 10 fF each in every deck. The clock-path
       bench measures them, word_clk and ld270 against ck0 at every corner,
       and the SDC carries those delays as latencies against ld0, with the
       launch banks timed against virtual clocks at ld0 and ld180 and rb
       against ld270.
     - flow bench's read-back of the launch banks, the readback inputs and
       the word-to-load paths at slow and fast (datasheet 7.7),
       tests/test_latency.py (the SDC's latencies equal the clock-path
       figures)
   * - T5
     - A second start without reset runs the swing step from the register's
       code. After a weak-reference start ends at code 31, outn lies below
       the ladder's lowest tap at slow, both polarities count 0, and the step
       ends flagged at code 8 on a healthy bias.
     - Serious
     - The swing step starts from one defined code on every start, or a
       reading outside the ladder ends it as out of range, and every
       decision and settle counter is cleared on a start.
     - Open: cocotb case of two starts without reset at slow, plant test of
       the start code
   * - T6
     - With the reset floor of 575 a halved reference at slow reads 588 and
       ends done at about 0.27 Vppd at the far end, with no flag.
     - Serious
     - One floor for 0.30 Vppd at the lowest VDD, as the reset value.
     - Open: cocotb cases of a weak and a halved reference at every corner
   * - T7
     - Above code 15 the slow corner gets 61% of the trim's step, so the
       crossed corner of slow with low passives needs more than code 31.
     - Moderate
     - The device that leaves saturation is found in a DC sweep and the
       reach restored.
     - Open: DC sweep of the trim at slow, crossed corners at the trimmed
       codes
   * - U1
     - Every load phase leaves the divider on a ck0 edge, so an enable
       retimed on another load phase falls about 20 ps later, 19 ps before
       ckb against the 25.3 ps that the capture needs.
     - Serious
     - The enable is retimed on a quadrature clock (ck270 or ck0).
     - The enable of s = 0 is retimed on ck270 and the windows were taken
       again (window 1 at every phase and corner); the readback rows at
       slow, and the readback sweep at slow with the readback's wires
       doubled in doc/results/wire_blocks.rst
   * - U2
     - One floor for 0.30 Vppd at 0.665 V is 0.333 Vppd at 0.735 V, so the
       weak-reference outcome depends on the corner.
     - Moderate
     - The rule and its false flag at high VDD are stated, and each case
       takes its corner's expectation from the rule.
     - Open: cocotb weak-reference cases at every corner
   * - U3
     - The CPU table mixed an idle run with loaded ones, and the flow's
       fault adds its whole length after the rows.
     - Moderate
     - The CPU budget names its run and the load on the machine.
     - CI wall time of a clean clone with nothing else running, in the
       README. The flow routes on six threads, so that the planted layout
       fault's flow run after the rows takes about 16 minutes where three
       threads took about 45
   * - U4
     - Kit flops give only QN, so launch bit 1 steered its unit to outp;
       benches inverted the bits and hid it.
     - Serious
     - The retimer's complement drives the outn side.
     - held_code rows, clock_launch_polarity, lanes on unchanged logic bits
