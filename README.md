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
`signoff run` of commit c3911c8 made by `.ci/run` on a fresh clone, unless its line names another run.
The drawn core is checked on its own (below) and is not yet simulated inside the stage. That run ended
SIGNOFF OPEN for the stage (30 of 38 spec items passed in 6801 s, its planted fault caught) and
SIGNOFF OPEN for the core, and `.ci/run` exited 0. Every row that is not met stands on the pending
list (`signoff/pending`) with its reason. Rows marked (project) are the project's own.

| Row | Limit | tt | slow | fast | |
|---|---|---|---|---|---|
| `function_typical`, `function_corners` | 0 gross errors | 0 | 0 | 0 | met |
| `power` | ≤ 5 mW | 2.32 | | | met |
| `switch_voltage` (project) | ≤ 1.95 V | 1.852 | 1.806 | 1.941 | met |
| `settling` | ≤ 1 mV | 0.003 | 0.028 | 0.158 | met |
| `settling_floor_share` (project) | ≤ 0.25 | 0.001 | 0.029 | 0.023 | met |
| `digital_ripple` | ≤ 25 ps | 4.11 | 8.00 | 2.54 | met |
| `digital_ripple_floor` (project) | ≤ 2 ps | 0.138 | 0.105 | 0.120 | met |
| `digital_ripple_floor_share` (project) | ≤ 0.25 | 0.0066 | 0.0062 | 0.0053 | met |
| `analog_ripple` | ≤ 0.2 mVpp | 0.062 | 0.107 | 0.039 | met |
| `analog_ripple_mismatch` | ≤ 0.2 mVpp, 8 samples | 0.043 to 0.060 | | | met |
| `analog_ripple_floor` (project) | ≤ 0.05 mVpp | 0.0001 | 0.0018 | 0.0003 | met |
| `opamp_dm_stability` | ≥ 60° | 91.8 | 94.5 | 91.2 | met |
| `opamp_cm_stability` | ≥ 45° | 103.4 | 103.0 | 103.8 | met |
| `opamp_reset_stability` | ≥ 45° | 58.3 | 54.1 | 54.3 | met |
| `startup` | 0 blocks | 0 | 0 | 0 | met |
| `oor_events` (project) | 0 conversions | 0 | 0 | 0 | met |
| `delay_monotonic`, `delay_step`, `delay_range` | > 0, ≤ 20 ps, ≥ 800 ps | 15.73, 16.18, 1005 | 15.98, 17.29, 1050 | 14.32, 14.97, 927 | met |
| `delay_floor`, `mdac_instant_spread_floor` (project) | ≤ 0.2 ps | 0.076, 0.017 | 0.102, 0.032 | 0.120, 0.016 | met |
| `tap_after_sample` (project) | ≥ 0 ps | 305 | 419 | 244 | met |
| `mdac_instant_spread` (project) | ≤ 2 ps | 0.38 | 0.57 | 0.38 | met |
| `residue_after_trim` | ≤ 0.5 V | 0.49522 | 0.49462 | 0.49565 | met |
| `skew_after_trim` | ≤ 40 ps | 2.68 | 14.28 (1) | 9.04 | met |
| `skew_after_trim_mismatch` | ≤ 40 ps, 20 samples | 8.89 to 251.63, 10 give none (2) | | | pending |
| `aligned_code` (project) | 16 to 47 | 31 | 33 | 36 | met |
| `aligned_code_typical` (project) | 28 to 36 | 31 | | | met |
| `aligned_code_mismatch` (project) | 16 to 47, 20 samples | 6 to 63, 10 give none (2) | | | pending |
| `skew_floor` (project) | ≤ 2 ps | 0.251 | 0.597 | 0.612 | met |
| `skew_floor_share` (project) | ≤ 0.25 | 0.0067 | 0.0232 | 0.0198 | met |
| `model_agreement`, `sndr`, search and flow rows | | not built | | | pending |

(1) `skew` reads all six comparators from one triple of ramps through zero input (`doc/runs.md`). At slow
ramps through each comparator's own threshold gave 17.34 ps for comparator 0 in a scratch run on commit
e76b05f (schematic), because the front ends sample later at the outer thresholds (pending, `skew-method`).
(2) Under mismatch the stage does not hold its plan. Of the 20 samples of `skew`, 10 stop in the code pick
on gain errors of -61 % to +30 % from its DC conversions (sample 5 gives residues of +3, -334 and +182 mV
for 0, -40 and +40 mV at the same code), and of the other 10, six exceed 40 ps and their aligned codes
range from 6 to 63. The cause is not found yet (`doc/failures.md`, pending).

The numerical floor of `analog_ripple` is below a quarter of the row's margin at every corner: 0.0007, 0.019 and 0.002
at tt, slow and fast, as the floor over 0.2 mVpp less the figure. Both analog-ripple decks run at
`reltol=2e-4`, because at the default tolerance the floor at slow was 0.06 mVpp and the figure itself
0.172 mVpp where it is now 0.107 (`doc/failures.md`). At full scale the residue's margin to ±Vref is 0.920 mV
at tt, 0.937 mV at slow and 0.108 mV at fast, and the differential kick at the input pins at `phi1e`'s
midpoint is 0.227, 0.270 and 0.190 mV against the plan's 0.3 mV (`function`). `convert` at tt gave code 31
and a residue peak of 0.49522 V in 30.44 CPU-minutes, over the 20 minutes that the main job may take
(`convert` in that run, schematic).

The drawn core (`layout/core.tcl`, picture in `doc/core_layout.png`) passes DRC, LVS, extraction and its
planted fault in `signoff run signoff/core.toml` in the same `.ci/run`. On its extracted layout the six
sampling edges spread by 1.76 ps at tt, 1.88 ps at slow and 1.60 ps at fast (`smp_spread`, met), and the
comparator finds its threshold within 1.7 mV of the ideal one at every corner. It decides 1 mV past that
threshold in 3.07 ns at tt and 2.66 ns at fast, and at slow not before its latch clock falls
(`comparator_decision`, pending). The extracted delay line and clock generator put the sampling edges
4.9 ns after the fall of `clk` at code 32 at tt, against 0.85 to 1.85 ns in the plan (pending), because
the core carries 18.7 pF of wiring on 0.41 mm².

That run's stage benches took 808 minutes, each run's from its first file to its last with eight runs
at once, and the core's two benches 26 more, against the 240 CPU-minutes that the whole run must stay
within (pending): 289 in `vdda_ripple`'s 11 runs, 133 in `skew`'s 23, 103 in `convert`, 61 in
`vddd_ripple`, 56 in `vdda_ripple_floor`, 55 in `delay`, 43 in `function`, 39 in `settling`, 27 in `oor`
and 4 in `startup`. Its stage benches took 6801 s on eight cores. The tolerance that the analog-ripple
floor needs raised those two benches from 250 to 345 minutes against the run of commit 786f1b4, `skew` costs 5.7 to 7.9 CPU-minutes a run by its own count, and
`convert` 28.9 to 32.8.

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
