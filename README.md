# orodac

orodac is a 50 Gb/s PAM4 transmitter slice (25 GBd, UI = 40 ps) on the
ASAP7 predictive FinFET kit at 0.7 V. It takes 32 Gray-coded symbols a word
at 781.25 MHz and drives a differential pad, 50 Ω a side to VDD behind a
bridged T-coil, through a package and a short board route. The DAC is a
5-bit binary current-steering array (cells of weight 16, 8, 4, 2 and 1). Its
full-scale current is trimmed at start-up by a 5-bit code in the bias, so
that the far end swings 0.40 Vppd × VDD / 0.70 V at every corner. Each cell has its own quarter-rate path: launch flops on two
load-clock phases, four static 4:1 muxes, four two-rank TSPC retimers on one
trained phase, and a CML 4:1 mux whose ANDs gate each stream with its 25%
pulse onto one switch a side on the cell's current source. Synthesisable
logic computes the FFE and level map and runs the bias check, swing step
(full-scale trim), phase training and level trim.

```
 word[63:0] @ 781.25 MHz               quadrature 6.25 GHz            IREF
        |                                      |                        |
 tx_logic (regs, PRBS, Gray, level map,  clock_buffer --> ck0..ck270     bias (fs) --> vbn
 FFE, transposition, sequencer) --fs-->      |      |          |          |
        | launch[79:0]            divider (ld, sel) pulse_generator phase_select (s)
 80 kit flops (ld0, ld180) <----------+      | p0..p3       | ckr, ckb
 20 static_mux <-- sel0..3                   |              |
 20 retimers: rank 1 on ckr, rank 2 on ck(k+2) --> readback (ckb) --> rb[3:0]
        | dk, dkb                            |
 5 cml_mux (16 8 4 2 1): dk AND pk, one switch a side on the source <-- vbn
        | dacp, dacn
 output_stage (T-coil, 50 Ω, 150 fF a side) --> padp/padn --> channel --> far end
 sense switch on dacp/dacn --> comparator (StrongARM, swap) <-- ladder (256 taps) --> decision
```

The datasheet is `doc/datasheet.rst`. The design review table is
`doc/design_review.rst`, the failures met on the way are in
`doc/design_notes.rst`, and the attempts at rows still missed are in
`doc/attempts/`.

## Results

The table gives every row of the specification at the three corners. Lane
and block figures are schematic (transistors with estimated wire loads, no
layout). Model figures are marked. The lane, held-code and clock-path rows
come from `signoff sim` of their benches on commit f00bfc5 (the lanes with
`--at cwire=0.15e-15`, the nominal wire load alone), with the logic's launch
vectors on the launch pins as the logic emits them. Every other figure comes
from the `signoff run` of `.ci/run` on a clean clone of commit 8112b50.
The swing, return-loss, dac and model benches hold none of the blocks
changed since (divider, readback and the slice's wiring). The logic and its
constraints have changed since, as the status below gives, and the
doubled-wire lane is open (design note 56). The model and the logic trim the full-scale current to
codes 16, 9 and 26 at typical, slow and fast, and the lane, dac and model
benches run there. The swing and return-loss decks run the same swing step
on their own levels, counted on the corner's ladder string, and keep 16, 8
and 26. At slow their reading at code 15 lies 0.03 taps from a tap, and the
string's step, slightly coarser than the ladder read through its switches,
tips it one code lower (design note 44).

| Row (bench) | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Full-scale swing at the far end, Vppd (swing) | 0.397 | 0.379 | 0.420 | ≥ 0.30 |
| Differential return loss, codes 0, 15, 31, dB (return_loss) | 14.01 | 10.72 | 18.91 | ≥ 7 |
| Worst INL before trim, 16 seeds, LSB (dac) | 0.090 | 0.076 | 0.102 | ≤ 0.5 |
| Worst level-mismatch ratio after trim, 16 seeds (dac) | 0.983 | 0.985 | 0.980 | ≥ 0.93 (0.96 stretch) |
| Mismatch samples / threshold sigma, mV (dac) | 16 / 9.89 | 16 / 9.89 | 16 / 9.89 | ≥ 16 / 9.5 to 10.5 |
| PRBS7 symbol errors in 127 (lane) | 0 | 0 | 0 | 0 |
| Smallest far-end eye height, mV (lane) | 27.79 | 28.22 | 28.73 | ≥ 25 |
| Smallest far-end eye width, UI (lane) | 0.481 | 0.461 | 0.497 | ≥ 0.25 |
| Energy from the slice supply, pJ/bit (lane) | 0.131 | 0.105 | 0.174 | ≤ 1.2 at typical |
| Model eye against the transistor eye, % (lane, model) | 11.5 | 10.9 | 6.7 | ≤ 20 |
| Every launch pin at 1: far end, V / DAC nodes nearer the model's code 0 / outn below the bias tap, mV (held_code) | 0.247 / 0 / 163.6 | | | ≥ 0.15 / 0 / ≥ 0 at typical |
| Rank-1 samples sent with the complement of their launch bit (clock_path) | 0 | 0 | 0 | 0 at slow |
| Doubled wire loads: symbol errors / eye height, mV / eye width, UI (lane) | | 0 / 28.89 / 0.453 | | 0, ≥ 25, ≥ 0.25 at slow (stretch) |
| Doubled wire loads: return loss, dB (return_loss) | | 10.74 | 18.95 | ≥ 7 (stretch) |
| Smallest eye height, 127-symbol replay, mV (model) | 30.98 | 31.29 | 30.65 | ≥ 25 |
| Smallest eye width at 1e-12, UI (model estimate) | 0.221 | 0.197 | 0.230 | ≥ 0.2 (stretch) |
| Logic bench failures / cases / unknown outputs (logic) | 0 / 38 / 0 | | | 0 / ≥ 6 / 0 |
| Flow setup / hold slack, ns, route violations, derate, % (flow, layout) | -0.088 / +0.021 / 0 / 5 | | | ≥ 0 / ≥ 0 / 0 / ≥ 5 |

Every binding row is met at every corner. The stretch row of the eye width
at 1e-12 misses at slow (0.197 UI). The logic trained retimer phase 2, 3 and
2 at typical, slow and fast, and level codes 0, 10, 20 and 30 with preset 3
at every corner. The far-end eyes in `doc/plots/eye_tt.png`,
`doc/plots/eye_slow.png` and `doc/plots/eye_fast.png` are drawn by
`benches/plot_eye.py` from the lanes of commit f00bfc5. The statistical eye and bathtub at slow are in `doc/plots/bathtub_slow.png` and
the training trace in `doc/plots/training_trace.png`, both drawn from the
model parameters of this commit, and the channel's loss is in
`doc/plots/channel_loss.png`.

## Use

Two commands do their own set-up on a fresh machine (a Python virtual
environment in `.venv` from the pinned `requirements.txt`, and the kit flop's
netlist in `build/kit`):

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner and prints its figures |
| `make test` | the test command: pytest, then `signoff run` on `signoff/orodac.toml`, about 45 to 60 minutes on the 8 cores of an otherwise idle machine (54 minutes for commit e393d7e, whose lanes read the walking one back); `signoff run` prints each check as it ends, and each bench's decks and logs are in `build/signoff/orodac/spec/BENCH/CORNER/` while it runs |
| `make model-params` | reruns the model bench at every corner and rewrites `model/params/`, the bathtub and the training trace |

Other targets: `make flow` takes the logic through the kit's stock OpenROAD
flow (`flow/`, about 16 minutes on 6 threads of a machine with one other simulation running, 11 of them in routing; the flow's step logs are
in `build/flow/orfs/logs/asap7/tx_logic/base/` while it runs) and prints its
slack, route violations, cell count and step times, `make sim BENCH=swing
CORNER=slow` runs one bench at one corner, `make clock-path` runs the clock-path bench at every corner, `make
logic` runs the logic bench, `make crossed-corners` runs each block's
shortest bench at the crossed corners and records the result in
`doc/results/crossed_corners.rst`, `make wire2x` runs the lane, return loss,
swing and model with every wire load doubled and records them in
`doc/results/wire2x.rst`, `make wire-blocks` doubles one block's wire loads at a time
and records the movements in `doc/results/wire_blocks.rst`, `make trim-path` runs the trim readings of the
whole slice at every corner, and `make cpu-times` prints the CPU minutes of
every bench at every corner and of every planted fault. `make cpu-times`
runs each bench one corner at a time, and a lane's entry runs that corner's
lane and its doubled-wire lane one after the other, about 80 CPU minutes, so
the target takes well over an hour on 8 cores; each run's log is in
`build/cpu_times/BENCH_CORNER/`. The committed files in `model/params/` are
written by the model bench (`make model-params`) and serve the logic bench
as its per-corner model of the slice.

## Sign-off

The project needs the `signoff` command, which is installed on the machine
and is not part of this repository. Its last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands
on the pending list, `signoff/pending`, which CI prints before the run.
`signoff/orodac.limits.toml` is the locked copy of the specification's limits
and must not be edited.

## Tools and packages

ngspice 45 with the kit's BSIM-CMG models through OSDI, Icarus Verilog 13,
Yosys with its built-in SystemVerilog reader, OpenROAD with the
OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3.11 with numpy, scipy,
scikit-rf, matplotlib, pytest and cocotb (versions in `requirements.txt`). scipy 1.18 needs Python 3.12, so 1.17.1 is pinned.

## Status

The lane carries 127 PRBS7 symbols without error at every corner, at the
full-scale code, phase, level codes and preset that the logic found on each
corner's model, with the logic's launch vectors on the launch pins as the
logic emits them, and every binding row of the specification is met on
schematic. A launch bit of 1 puts its unit on outn: the kit flop has only
QN, so each cell's retimer drives the outn side of its CML mux from its
complement output (design note 57). The logic has been rebuilt for the stock OpenROAD flow: the FFE
takes its products from a shadow-built table kept as 62q + r on sixteen
load-clock lanes that take the two halves of a word in turn, the trim's
ratio search runs on one shared adder in a module of its own, and the host
bus, s, the latch enables, fs and the reset leave or enter through flops
(datasheet sections 7.1 and 7.7, design notes 45 to 48). The logic has
15,883 cells where 10,000 to 14,000 were planned. The divider gives the
logic its own clocks (lclk, bank_ck0, bank_ck180), and the flow times the
80 launch outputs against ld0 and ld180 and the readback against ld270 with
the latencies that the clock-path bench measured at slow and fast
(datasheet sections 4 and 7.7). A scratch run of the flow bench on the
logic of commit f80b498, on six threads, routed it with no violation in 15.5
minutes (61 CPU minutes), with every launch, readback and word-to-load
budget met at both corners (launch setup +44.8 ps at slow). Setup misses by
0.102 ns at slow inside the ratio search, on the pending list with its
attempts (`doc/attempts/flow_setup.rst`). The routed logic is drawn in
`doc/plots/logic_layout.png`. The `.ci/run` on a clean clone of commit
8eccb41 with nothing else running took 44 minutes (2616 s): pytest 62 s,
the specification's rows 1575 s and the four planted faults 954 s, the
layout fault's flow run among them. On commit e393d7e, whose lanes also
read the walking one back at every phase, it took 54 minutes (3241 s), the
rows 2264 s. Training expects the windows that the transistor readback
gives (1, 1, 1, 1 at every corner since the enable of s = 0 is retimed on
ck270, design notes 51 and 53), and the model's legal test allows for the
rank-1 setup time, so at slow the model, like the transistor readback,
fails s = 1 and the logic keeps s = 3 (design note 52). The clock-path
bench runs at slow in the sign-off with two readback rows: no readback
error at a legal phase, and the transistor windows and pass set equal to
those of the model's equations on the same run (datasheet section 4). The `.ci/run` on a clean clone of commit a7a72f6 with nothing else running
took 47 minutes (2804 s) and ended SIGNOFF OPEN; in it the lane at slow
with every wire doubled lost its readback capture, so the doubled-wire
stretch rows gave no value (design note 56, on the pending list).
Everything not yet met is on the pending list with its
reason.
