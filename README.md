# Quillo

Quillo is the first stage of a pipeline ADC for a direct-IF receiver on SKY130. It samples a 1 Vpp
differential input at 47.3 MHz, in the tenth Nyquist zone, at 10 MS/s without a front-end
sample-and-hold, resolves 2.5 bits and passes a residue of gain four to the next stage (Vref 0.5 V).
Because the MDAC and the sub-ADC both sample the moving input, the sub-ADC is clocked through a 6-bit
current-starved delay line whose code is found in production by an out-of-range gradient search and then
frozen on static trim pins. The method follows P. Huang, "SHA-less Pipeline ADC Design with Sampling
Clock Skew Calibration", Ph.D. dissertation, University of Illinois at Urbana-Champaign, 2011
(Sections 2.5 and 3.1 to 3.3).

```
 vinp/vinn ──┬─────────────────────────► MDAC ──► op-amp ──┬──► voutp/voutn ──► next stage
 (50 ohm)    │          bootstrap ×2 ──►  ▲  ▲  (offset    │      (switch and 0.5 pF a side)
             │                   dp/dm/dn │  │   stored)  └──► out-of-range comparators ×2
             ▼                            │  │ phi1e, phi2            │ taps ±5/16
      sub-ADC comparators ×6 ──► decoder ─┘  │                        ▼
             ▲  ▲ taps ±1,3,5/16       ▲     │              oor_hi, oor_lo (qualified by d)
             │  └── res_high_po ladder (vladp .. vladn)
          smp0..5
             │
      delay line ◄── c5..c0 (trim pins)
             ▲
 clk ──► clock generator ──► phi1e, phi1, phi2, comparator clocks
```

The stage's operation, ports and contents are in `doc/design.md`, its verification in the same document,
its design failures in `doc/failures.md`, the review of its plan in `doc/design_review.rst`, and runs
outside CI in `doc/runs.md`.

## Results

Every figure below comes from the schematic (estimated wire loads, no layout yet), from the whole
`signoff run` of commit cfd09da made by `.ci/run` on a fresh clone, unless its line names another run.
Later commits change the documents and the pending list, the ripple benches' post scripts (the same
figures when rerun on that run's waveforms) and `convert`, which no longer tightens `chgtol`.
The delay line's fixed load doubled after that run, which moves every sampling edge by about 200 ps and
leaves the steps, `phi1e` and the tap margin within a few ps; its `delay` figures are in `doc/failures.md`.
That run ended with its spec check OPEN: every row that it missed stands on the pending list
(`signoff/pending`) with its reason. Rows marked (project) are the project's own.

| Row | Limit | tt | slow | fast | |
|---|---|---|---|---|---|
| `function_typical`, `function_corners` | 0 gross errors | 0 | 0 | 0 | met |
| `power` | ≤ 5 mW | 2.31 | | | met |
| `switch_voltage` (project) | ≤ 1.95 V | 1.851 | 1.810 | 1.942 | met |
| `settling` | ≤ 1 mV | 0.072 | 0.056 | 0.076 | met |
| `digital_ripple` | ≤ 25 ps | 3.79 | 13.56 | 12.27 | met |
| `digital_ripple_floor` (project) | ≤ 2 ps | 4.58 | 2.24 | 2.26 | pending |
| `digital_ripple_floor_share` (project) | ≤ 0.25 | 0.216 | 0.196 | 0.178 | met |
| `analog_ripple` | ≤ 0.2 mVpp | 0.259 | 2.70 | 1.07 | pending |
| `analog_ripple_mismatch` | ≤ 0.2 mVpp, 8 samples | 0.37 to 4.90 | | | pending |
| `analog_ripple_floor` (project) | ≤ 0.05 mVpp | 1.55 | 0.67 | 0.89 | pending |
| `opamp_dm_stability` | ≥ 60° | 91.8 | 94.5 | 91.2 | met |
| `opamp_cm_stability` | ≥ 45° | 103.4 | 103.0 | 103.8 | met |
| `opamp_reset_stability` | ≥ 45° | 58.3 | 54.1 | 54.3 | met |
| `startup` | 0 blocks | 0 | 0 | 0 | met |
| `oor_events` (project) | 0 conversions | 0 | 0 | 0 | met |
| `delay_monotonic`, `delay_step`, `delay_range` | > 0, ≤ 20 ps, ≥ 800 ps | 15.80, 16.14, 1006 | 16.40, 16.86, 1049 | 14.64, 14.84, 929 | met |
| `tap_after_sample` (project) | ≥ 0 ps | 309 | 422 | 247 | met |
| `mdac_instant_spread` (project) | ≤ 2 ps | 0.26 | 0.30 | 0.22 | met |
| `residue_after_trim` | ≤ 0.5 V | time-out (1) | no code (1) | no operating point (1) | pending |
| `skew_after_trim`, `skew_after_trim_mismatch` | ≤ 40 ps | outside CI (2) | | | pending |
| `model_agreement`, `sndr`, search and flow rows | | not built | | | pending |

(1) `convert` did not finish its 100 conversions at tt within its 60 minutes. At slow its code pick
stopped, because the interpolated flip of comparator 2 fell outside its rising ramps, and at fast its
operating point fell back to a transient one, which the bench refuses. Without the tightened `chgtol`,
the command that `make convert` runs (`signoff sim signoff/quillo.toml convert --corner tt --samples 0`,
tree of commit d37e2c9) took 29 CPU-minutes and gave 0.49537 V at code 44 (`runs/convert.txt`, with its
picture in `doc/convert.png`). Slow and fast, run the same way, failed as in the signoff run.
(2) A run of `skew` at tt (scratch, commit 5bd4564 with `chgtol=1e-16`, before the alignment change)
gave 54.8 ps with a floor of 9.6 ps against the 2 ps of its project row. It costs 8 to 19 CPU-minutes
a run, so its 23 runs stay outside CI (`make skew`).

The analog-ripple figures are set by the sine case and lie within a few times their own floor, which
comes from the clock path's edges moving between identical conversions (`doc/failures.md`), so the
stage's real supply ripple is not resolved. The MDAC's sampling network alone moves by 0.014 to
0.037 mVpp (`doc/runs.md`). At full scale the residue's margin to ±Vref is 0.021 mV at tt, 0.674 mV at slow
and 0.590 mV at fast, and the differential kick at the input pins at `phi1e`'s midpoint is 0.32, 0.96 and
0.06 mV against the plan's 0.3 mV.

That `.ci/run` took 70 minutes on eight cores and 356 CPU-minutes of user time, against the 240 that the
whole run must stay within, so on a two-core machine it would take some three hours (pending). Its
benches took these minutes, each run's from its first file to its last, with eight runs at once, where a
run has about one core.

| Bench | Runs | Minutes |
|---|---|---|
| `function` | 3 | 36.3 |
| `settling` | 3 | 30.6 |
| `vdda_ripple` | 11 | 156.3 |
| `vdda_ripple_floor` | 3 | 22.9 |
| `vddd_ripple` | 3 | 33.5 |
| `oor` | 3 | 32.0 |
| `delay` | 3 | 30.5 |
| `loop` | 3 | 0.1 |
| `startup` | 3 | 4.1 |
| `convert` | 3 | 68.9 (60 of them the time-out at tt) |
| fault `swapped_taps` (`function` at tt) | 1 | about 12 |

## Set-up

On a machine with the tools below, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make convert` | The main job: builds the netlists from the xschem sources, picks the trim code on the transistors and converts 100 samples of the full-scale 47.3 MHz tone at the typical corner (`signoff sim signoff/quillo.toml convert --corner tt --samples 0`), recorded in `runs/convert.txt` with a picture of input, code and residue in `doc/convert.png`. It exits 0 when the conversions ran |
| `bash .ci/run` | Installs what it uses, builds everything, runs the tests (`make test`: pytest, then `signoff run signoff/quillo.toml` with `signoff run signoff/core.toml` beside it on two cores) and prints the pending list |

The project needs `signoff`, the sign-off command on this machine's PATH, which runs the benches at every
corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. It also needs ngspice, xschem, Magic, netgen and the sky130A PDK under `$PDK_ROOT`, and Python 3 with the
packages of `requirements.txt` (numpy, scipy, matplotlib, pytest).
