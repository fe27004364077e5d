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
`signoff run` of commit 30b7571 made by `.ci/run` on a fresh clone, unless its line names another run. The
drawn core is checked on its own (below) and is not yet simulated inside the stage. With the drawn core
extracted, `phi1e` comes later than the sampling edges by more than the delay line can take up within the
search's range, so skew after trim fails at every corner (pending, `skew-extracted`). No run of the project
has a figure for that case yet. That run ended SIGNOFF
OPEN for the stage (34 of 40 spec items passed in 2764 s, its planted fault caught) and SIGNOFF OPEN for
the core, and `.ci/run` exited 0 after 51 minutes on eight cores. Every row that is not met stands on the
pending list (`signoff/pending`) with its reason. Rows marked (project) are the project's own.

| Row | Limit | tt | slow | fast | |
|---|---|---|---|---|---|
| `function_typical`, `function_corners` | 0 gross errors | 0 | 0 | 0 | met |
| `power` | ≤ 5 mW | 2.32 | | | met |
| `switch_voltage` (project) | ≤ 1.95 V | 1.8515 | 1.8024 | 1.9415 | met |
| `settling` | ≤ 1 mV | 0.0012 | 0.0131 | 0.0054 | met |
| `settling_floor_share` (project) | ≤ 0.25 | 0.0002 | 0.0002 | 0.0065 | met |
| `digital_ripple` | ≤ 25 ps | 5.00 | 3.24 | 5.25 | met |
| `digital_ripple_floor` (project) | ≤ 2 ps | 0.108 | 0.116 | 0.049 | met |
| `digital_ripple_floor_share` (project) | ≤ 0.25 | 0.0054 | 0.0053 | 0.0025 | met |
| `analog_ripple` | ≤ 0.2 mVpp | 0.043 | 0.093 | 0.110 | met |
| `analog_ripple_mismatch` | ≤ 0.2 mVpp, 8 samples | 0.038 to 0.059 | | | met |
| `analog_ripple_floor` (project) | ≤ 0.05 mVpp | 0.0002 | 0.0043 | 0.0001 | met |
| `analog_ripple_floor_share` (project) | ≤ 0.25 | 0.0015 | 0.040 | 0.0007 | met |
| `opamp_dm_stability` | ≥ 60° | 91.8 | 94.6 | 91.3 | met |
| `opamp_cm_stability` | ≥ 45° | 103.4 | 103.0 | 103.8 | met |
| `opamp_reset_stability` | ≥ 45° | 57.7 | 53.7 | 54.0 | met |
| `startup` | 0 blocks | 0 | 0 | 0 | met |
| `oor_events` (project) | 0 conversions | 0 | 0 | 0 | met |
| `delay_monotonic`, `delay_step`, `delay_range` | > 0, ≤ 20 ps, ≥ 800 ps | 15.42, 15.99, 989 | 14.59, 16.01, 973 | 14.70, 15.36, 953 | met |
| `delay_floor`, `mdac_instant_spread_floor` (project) | ≤ 0.2 ps | 0.113, 0.010 | 0.141, 0.009 | 0.043, 0.002 | met |
| `tap_after_sample` (project) | ≥ 0 ps | 305 | 421 | 244 | met |
| `mdac_instant_spread` (project) | ≤ 2 ps | 0.39 | 0.45 | 0.26 | met |
| `residue_after_trim` | ≤ 0.5 V | 0.49572 | 0.49428 | 0.49660 | met |
| `residue_floor_share` (project) | ≤ 0.25 | 0.0042 | 0.011 | 0.0069 | met |
| `skew_after_trim` | ≤ 40 ps | 11.26 | 9.28 (1) | 1.39 | met on the core's schematic only, fails with the drawn core extracted |
| `skew_after_trim_mismatch` | ≤ 40 ps, 20 samples | 4.21 to 25.16 | | | met on the core's schematic only, fails with the drawn core extracted |
| `aligned_code` (project) | 16 to 47 | 31 | 36 | 36 | met on the core's schematic only, fails with the drawn core extracted |
| `aligned_code_typical` (project) | 28 to 36 | 31 | | | met on the core's schematic only, fails with the drawn core extracted |
| `aligned_code_mismatch` (project) | 16 to 47, 20 samples | 23 to 36 | | | met on the core's schematic only, fails with the drawn core extracted |
| `skew_floor` (project) | ≤ 2 ps | 0.064 | 0.190 | 0.226 | met |
| `skew_floor_share` (project) | ≤ 0.25 | 0.0022 | 0.0062 | 0.0059 | met |
| `model_agreement`, `sndr`, search and flow rows | | not built | | | pending |

(1) At slow, ramps through each comparator's own threshold gave 17.34 ps for one comparator in a scratch run
on commit e76b05f, against 14.28 ps from the shared triple then (pending, `skew-method`).

Two design changes since the run of commit a734e62 set most of these figures. The delay line and the
`phi1e` replica now mirror their starving currents from long-channel units, so the sampling instants move
together under mismatch (skew 7.11 to 255.78 ps before), and the MDAC samples on one differential top-plate
switch (`doc/design.md`, `doc/failures.md`). The DC cases of `vdda_ripple` and the whole of `settling` now run
at `reltol=2e-4`, which took the DC cases from up to 0.1997 mVpp to 0.046 mVpp and the settling error at fast
from 0.167 to 0.0054 mV.

At full scale the residue's margin to ±Vref is 0.895, 0.896 and 0.241 mV at tt, slow and fast, and the
differential kick at the input pins at `phi1e`'s midpoint is 0.054, 0.175 and 0.227 mV (`function`). On ten
mismatch samples (`make mismatch-margins`, `doc/runs.md`) the full-scale margin runs from -0.371 to
+0.831 mV, negative in three samples (pending), while the 47.3 MHz residue of `convert` stays within 0.49542
to 0.49696 V. `convert` picked codes 30, 36 and 36. The main job, `make convert`, took 848 s and 13.31
CPU-minutes at tt on commit e7e3e8f with other runs sharing the machine (`runs/convert.txt`), within its
20 minutes.

At the crossings of supply, temperature and passives that the three corners leave out (`doc/runs.md`,
schematic of commit 30b7571, run outside CI), the delay line misses its largest step at `fast_high_passives` (20.91 ps)
and its range at `slow_low_passives` (718 ps), the op-amp's reset margin is 29.1° at `fast_cold`, and at
`slow_low_passives` the op-amp's output common mode ends at 0.49 V in its block bench and at 0.68 V after a
100 ns supply ramp, against about 0.9 V elsewhere (pending).

The drawn core (`layout/core.tcl`, picture in `doc/core_layout.png`) passes DRC, LVS, extraction and its
planted fault in `signoff run signoff/core.toml` in the same `.ci/run`. On its extracted layout the six
sampling edges spread by 1.56 ps at tt, 1.66 ps at slow and 1.40 ps at fast (`smp_spread`, met), and the
comparator finds its threshold within 0.4 mV of the ideal one at every corner. It decides 1 mV past that
threshold in 2.18 ns at tt, 2.98 ns at slow and 1.91 ns at fast (`comparator_decision`, pending). The
extracted delay line and clock generator put the sampling edges 3.05 ns after the fall of `clk` at code 32
at tt, against 0.85 to 1.85 ns in the plan and 1.73 ns in the core's schematic (pending). The core carries
16.1 pF of wiring on 0.42 mm².

That run's stage benches took 356 minutes, each run's from its first file to its last with eight runs at
once, and the core's 15 more, against the 240 CPU-minutes that the whole run must stay within (pending):
122 in `vdda_ripple`'s 11 runs, 77 in `skew`'s 23, 62 in `convert`, 22 in `delay`, 21 in `settling`, 20 in
`function`, 19 in `vddd_ripple`, 11 in `oor` and 2 in `startup`. For its first 40 minutes three `convert`
runs of `make mismatch-margins` shared the machine. The run of commit a734e62 took 623 and 24. A whole-stage
conversion costs some 12 s alone and some twice that with eight runs sharing the machine, and every
transient repeats a 52 s operating-point transient (`doc/runs.md`).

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
