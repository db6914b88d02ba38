# orodac

orodac is a 50 Gb/s PAM4 transmitter slice (25 GBd, UI = 40 ps) on the ASAP7
predictive FinFET kit at 0.7 V. It takes 32 Gray-coded symbols a word at
781.25 MHz and drives a differential pad, 50 Ω a side to VDD, through a
package and a short board route. The DAC is a 5-bit binary current-steering
array (cells of weight 16, 8, 4, 2 and 1, 8 mA full scale). Each cell has its
own quarter-rate path: launch flops on two load-clock phases, four static 4:1
muxes, four two-rank TSPC retimers on one trained phase, and a tail-less CML
4:1 mux on the cell's current source, switched by overlapping 25% pulses.

```
 launch bits (bench, later the logic)     quadrature 6.25 GHz      IREF
        |                                       |                    |
 80 kit flops (ld0, ld180) <-- divider <-- clock_buffer --> pulse_generator
        |                    sel0..3  |     |     ck0..ck270      | p0..p3
 20 static_mux <--------------------+     |                    |
        |  one stream a mux                phase_select (s) -> ckr  |
 20 retimers: rank 1 on ckr, latch on one stream, rank 2 on ck(k+2) |
        |  dk, dkb                                                  |
 5 cml_mux (16 8 4 2 1) on the cell current source <---------------+ <-- bias (vbn)
        |
 output_stage (50 Ω, 150 fF a side) --> padp/padn --> channel --> far end
```

The datasheet is `doc/datasheet.rst`. The design review table is
`doc/design_review.rst`, and the failures met on the way are in
`doc/design_notes.rst`.

## Results

The table gives the lane's figures at the three corners. They come from
`signoff run signoff/orodac.toml` inside `.ci/run` on a clean clone of commit
231717d, whose circuits are those of this commit. Every figure is from the
schematic: transistors with estimated wire loads and no layout. Nothing here
comes from the model, which is not built yet.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| PRBS7 symbol errors at the far end, 127 symbols | 0 | 2 | 0 | 0 |
| Smallest far-end eye height (mV) | 9.9 | −2.5 | 17.0 | ≥ 25 |
| Smallest far-end eye width (UI) | 0.28 | 0 | 0.40 | ≥ 0.25 |
| Energy from the slice supply (pJ/bit) | 0.129 | 0.112 | 0.158 | ≤ 1.2 at typical |
| Pad edge, 20-80% (ps) | 10.1 | 11.1 | 9.3 | ≤ 20 at slow (budget) |
| Retimer phase s chosen by the clock path | 2 | 3 | 2 | |
| Full-scale swing at the far end (Vppd) | 0.390 | 0.444 | 0.336 | ≥ 0.30 |
| Differential return loss, codes 0, 15, 31 (dB) | 3.74 | 3.07 | 4.21 | ≥ 7 |

The lane meets its row at the typical corner. The slow corner closes its
middle eye, and return loss misses by about 4 dB at every corner. Both stand
on the pending list. The far-end eyes at typical and slow are in
`doc/plots/eye_tt.png` and `doc/plots/eye_slow.png`, and the channel's loss in
`doc/plots/channel_loss.png`.

## Use

Two commands do their own set-up on a fresh machine (a Python virtual
environment in `.venv` from the pinned `requirements.txt`, and the kit flop's
netlist in `build/kit`):

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner and prints its figures |
| `make test` | the test command: pytest, then `signoff run` on `signoff/orodac.toml` |

Other targets: `make sim BENCH=swing CORNER=slow` runs one bench at one
corner, `make clock-path` runs the clock-path bench at every corner, and
`make cpu-times` prints the CPU time of each bench at one corner.

## Sign-off

The project needs the `signoff` command, which is installed on the machine
and is not part of this repository. Its last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands
on the pending list, `signoff/pending`, which CI prints before the run.
`signoff/orodac.limits.toml` is the locked copy of the specification's limits
and must not be edited.

## Tools and packages

ngspice 45 with the kit's BSIM-CMG models through OSDI, Python 3.11 with
numpy, scipy, scikit-rf, matplotlib, pytest and cocotb (versions in
`requirements.txt`). scipy 1.18 needs Python 3.12, so 1.17.1 is pinned.

## Status

The lane carries 127 PRBS7 symbols at the typical corner. Launch bits come
from a Python reference of the data path (`benches/lane.py` with
`model/pam4.py`): level codes 0, 10, 20 and 30, fixed FFE presets derived
from the channel's pulse, and the retimer phase chosen by the clock-path
bench, because the logic is not built yet. Everything not yet met is on the
pending list with its reason.
