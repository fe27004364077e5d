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

Every figure below comes from the schematic of the stage, with estimated wire loads, from the whole
`signoff run` of commit 786f1b4 made by `.ci/run` on a fresh clone, unless its line names another run.
The drawn core is checked on its own (below) and is not yet simulated inside the stage. That run ended
SIGNOFF FAIL for the stage, on `oor_events` at slow (4), and SIGNOFF OPEN for the core. Every row that is not met stands on the pending list (`signoff/pending`) with its reason. Rows
marked (project) are the project's own.

| Row | Limit | tt | slow | fast | |
|---|---|---|---|---|---|
| `function_typical`, `function_corners` | 0 gross errors | 0 | 0 | 0 | met |
| `power` | ≤ 5 mW | 2.31 | | | met |
| `switch_voltage` (project) | ≤ 1.95 V | 1.852 | 1.801 | 1.942 | met |
| `settling` | ≤ 1 mV | 0.002 | 0.026 | 0.050 | met |
| `settling_floor_share` (project) | ≤ 0.25 | 0.003 | 0.017 | 0.041 | met |
| `digital_ripple` | ≤ 25 ps | 4.03 | 7.69 | 2.53 | met |
| `digital_ripple_floor` (project) | ≤ 2 ps | 0.068 | 0.326 | 0.050 | met |
| `digital_ripple_floor_share` (project) | ≤ 0.25 | 0.0033 | 0.0188 | 0.0022 | met |
| `analog_ripple` | ≤ 0.2 mVpp | 0.046 | 0.122 | 0.043 | met |
| `analog_ripple_mismatch` | ≤ 0.2 mVpp, 8 samples | 0.043 to 0.094 | | | met |
| `analog_ripple_floor` (project) | ≤ 0.05 mVpp | 0.013 (3) | 0.040 (3) | 0.003 (3) | met |
| `opamp_dm_stability` | ≥ 60° | 91.8 | 94.5 | 91.2 | met |
| `opamp_cm_stability` | ≥ 45° | 103.4 | 103.0 | 103.8 | met |
| `opamp_reset_stability` | ≥ 45° | 58.3 | 54.1 | 54.3 | met |
| `startup` | 0 blocks | 0 | 0 | 0 | met |
| `oor_events` (project) | 0 conversions | 0 | 1 | 0 | missed (4) |
| `delay_monotonic`, `delay_step`, `delay_range` | > 0, ≤ 20 ps, ≥ 800 ps | 15.73, 16.37, 1005 (3) | 15.95, 17.44, 1050 (3) | 14.25, 14.98, 927 (3) | met |
| `delay_floor`, `mdac_instant_spread_floor` (project) | ≤ 0.2 ps | 0.075, 0.055 (3) | 0.144, 0.018 (3) | 0.051, 0.008 (3) | met |
| `tap_after_sample` (project) | ≥ 0 ps | 305 (3) | 419 (3) | 244 (3) | met |
| `mdac_instant_spread` (project) | ≤ 2 ps | 0.35 (3) | 0.55 (3) | 0.38 (3) | met |
| `residue_after_trim` | ≤ 0.5 V | 0.49533 | no code (1) | 0.49575 | pending |
| `skew_after_trim` | ≤ 40 ps | 2.68 (2) | 14.28 (2) | 9.04 (2) | met |
| `skew_after_trim_mismatch` | ≤ 40 ps, 20 samples | 251.63, no value (2) | | | pending |
| `aligned_code` (project) | 16 to 47 | 31 (2) | 33 (2) | 36 (2) | met |
| `aligned_code_typical` (project) | 28 to 36 | 31 (2) | | | met |
| `skew_floor` (project) | ≤ 2 ps | 0.251 (2) | 0.597 (2) | 0.612 (2) | met |
| `skew_floor_share` (project) | ≤ 0.25 | 0.0067 (2) | 0.0232 (2) | 0.0198 (2) | met |
| `model_agreement`, `sndr`, search and flow rows | | not built | | | pending |

(1) At slow `convert`'s code pick stops, because comparator 2 decides against its held sample (decision 1
against +21.4 mV): its bottom plates still move when its latch fires. `make convert` at tt took 34.3
CPU-minutes for code 30 and 0.49533 V (`runs/convert.txt`, picture in `doc/convert.png`, tree of commit
b1f2e56), over the 20 minutes that the main job may take.
(2) From `signoff sim signoff/quillo.toml skew` on the tree of commit e76b05f (`runs/skew.txt`, schematic),
which measures all six comparators from one triple of ramps (`doc/runs.md`). That triple holds every
comparator near zero input and agrees with ramps through each threshold within 1.0 ps at tt and fast, but at slow
the ramps through each threshold give 17.34 ps, because the front ends sample later at the outer
thresholds (pending, `skew-method`). A corner run took 7.06 to 7.53 CPU-minutes and the first mismatch
sample 6.64. Both mismatch samples fail (`doc/failures.md`), the first by its clock timing and the second
by a gain error of -17 % that the bench refuses.
(3) From `signoff sim` outside that run: `vdda_ripple_floor` on the tree of commit 92b1cbb, because that
run's had not ended, and `delay` on the circuit with the wider tap switches and the 17-unit fixed load
(schematic, from the run that set that load). That run's own `delay` gave step floors of 0.003, 0.029 and
0.115 ps.
(4) In that run `oor_hi` missed one event 22 mV past +5/8 Vref at slow, a row that had been met. The
likely cause, bottom plates that still move when the latch fires, and its fix are in `doc/failures.md`.

After that run the comparators' tap switches were widened, their latch was delayed at slow, and the delay
line's fixed load went to 17 units, as drawn in the core. Whole-stage picks on that circuit give aligned
codes 31, 32 and 37 at tt, slow and fast (scratch runs, schematic), and `oor` at slow meets `oor_events`
with 4 high and 4 low events and no mismatch (`signoff sim` on commit c1f0d69, schematic). `function` on
commit c62f6d2 gives no gross error at slow and fast, with `switch_voltage` at 1.806 and 1.941 V and a
full-scale margin of 0.937 and 0.108 mV (schematic). The other rows have not run on it yet.

Every bench that times an edge or reads a moving sample now forces its time step with a 10 GHz pacing
tone instead of breakpoints (`doc/failures.md`), and its floor moved from several ps to a tenth of one.
At full scale the residue's margin to ±Vref is 0.926 mV at tt, 0.935 mV at slow and 0.388 mV at fast, and
the differential kick at the input pins at `phi1e`'s midpoint is 0.039, 0.255 and 0.260 mV against the
plan's 0.3 mV (`function`).

The drawn core (`layout/core.tcl`, picture in `doc/core_layout.png`) passes DRC, LVS and its planted fault
in `signoff run signoff/core.toml` on commit 184c85a. On its extracted layout in that run the six sampling
edges spread by 1.76 ps at tt, 1.88 ps at slow and 1.60 ps at fast (`smp_spread`, met), and the comparator
finds its threshold within 1.7 mV of the ideal one at every corner. It decides 1 mV past that threshold in
3.07 ns at tt and 2.66 ns at fast, and at slow not before its latch clock falls (`comparator_decision`,
pending). The extracted delay line and clock generator put the sampling edges 4.9 ns after the fall of `clk`
at code 32 at tt, against 0.85 to 1.85 ns in the plan (pending).

The fresh-clone run's benches took more than 650 minutes, each run's from its first file to its last
with eight runs at once, against the 240 CPU-minutes that the whole run must stay within (pending): 214 in `vdda_ripple`'s
11 runs, 84 in `convert`, 70 in `vddd_ripple`, 49 in `settling`, 44 in `function`, 80 in `delay`, 34 in `oor`,
36 in `vdda_ripple_floor`, 5 in `startup` and 41 in `signoff/core.toml`'s two benches on
the extracted layout. The pacing tone about doubles the cost of a tran. `skew` was not in that run, and its
three corners and 20 samples come to some 155 CPU-minutes at the cost of the runs in `runs/skew.txt`.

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
