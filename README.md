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
`signoff run` of commit a734e62 made by `.ci/run` on a fresh clone, unless its line names another run. The
drawn core is checked on its own (below) and is not yet simulated inside the stage. That run ended SIGNOFF
OPEN for the stage (32 of 40 spec items passed in 4923 s, its planted fault caught) and SIGNOFF OPEN for
the core, and `.ci/run` exited 0. Every row that is not met stands on the pending list (`signoff/pending`)
with its reason. Rows marked (project) are the project's own.

| Row | Limit | tt | slow | fast | |
|---|---|---|---|---|---|
| `function_typical`, `function_corners` | 0 gross errors | 0 | 0 | 0 | met |
| `power` | ≤ 5 mW | 2.32 | | | met |
| `switch_voltage` (project) | ≤ 1.95 V | 1.852 | 1.807 | 1.941 | met |
| `settling` | ≤ 1 mV | 0.0012 | 0.0315 | 0.167 | met |
| `settling_floor_share` (project) | ≤ 0.25 | 0.0025 | 0.028 | 0.196 | met |
| `digital_ripple` | ≤ 25 ps | 4.12 | 7.97 | 2.60 | met |
| `digital_ripple_floor` (project) | ≤ 2 ps | 0.047 | 0.587 | 0.172 | met |
| `digital_ripple_floor_share` (project) | ≤ 0.25 | 0.0023 | 0.034 | 0.0077 | met |
| `analog_ripple` | ≤ 0.2 mVpp | 0.044 | 0.106 | 0.123 (1) | met |
| `analog_ripple_mismatch` | ≤ 0.2 mVpp, 8 samples | 0.042 to 0.1997 (1) | | | met |
| `analog_ripple_floor` (project) | ≤ 0.05 mVpp | 0.0009 | 0.0021 | 0.0013 | met |
| `analog_ripple_floor_share` (project) | ≤ 0.25 | 0.0057 | 0.022 | 0.017 | met |
| `opamp_dm_stability` | ≥ 60° | 91.8 | 94.5 | 91.2 | met |
| `opamp_cm_stability` | ≥ 45° | 103.4 | 103.0 | 103.8 | met |
| `opamp_reset_stability` | ≥ 45° | 57.9 | 53.9 | 54.4 | met |
| `startup` | 0 blocks | 0 | 0 | 0 | met |
| `oor_events` (project) | 0 conversions | 0 | 0 | 0 | met |
| `delay_monotonic`, `delay_step`, `delay_range` | > 0, ≤ 20 ps, ≥ 800 ps | 15.73, 16.18, 1005 | 15.98, 17.29, 1050 | 14.32, 14.97, 927 | met |
| `delay_floor`, `mdac_instant_spread_floor` (project) | ≤ 0.2 ps | 0.076, 0.017 | 0.102, 0.032 | 0.120, 0.016 | met |
| `tap_after_sample` (project) | ≥ 0 ps | 305 | 419 | 244 | met |
| `mdac_instant_spread` (project) | ≤ 2 ps | 0.38 | 0.57 | 0.38 | met |
| `residue_after_trim` | ≤ 0.5 V | 0.49524 | 0.49451 | 0.49567 | met |
| `residue_floor_share` (project) | ≤ 0.25 | 0.028 | 0.034 | 0.028 | met |
| `skew_after_trim` | ≤ 40 ps | 2.99 | 13.09 (2) | 8.88 | met |
| `skew_after_trim_mismatch` | ≤ 40 ps, 20 samples | 7.11 to 255.78, 3 beyond (3) | | | pending |
| `aligned_code` (project) | 16 to 47 | 31 | 32 | 36 | met |
| `aligned_code_typical` (project) | 28 to 36 | 31 | | | met |
| `aligned_code_mismatch` (project) | 16 to 47, 20 samples | 6 to 63, 6 outside (3) | | | pending |
| `skew_floor` (project) | ≤ 2 ps | 0.330 | 0.085 | 0.545 | met |
| `skew_floor_share` (project) | ≤ 0.25 | 0.0089 | 0.0032 | 0.018 | met |
| `model_agreement`, `sndr`, search and flow rows | | not built | | | pending |

(1) The DC cases set these figures. At fast and in mismatch samples 2 to 8, single conversions of a DC case
stand 0.06 to 0.2 mV from the other four of their case, while the sine case reads 0.022 mVpp at fast and at
most 0.052 mVpp in the samples. The DC cases now run at the default tolerances, and rerun from sample 8's deck
at `reltol=2e-4` they read at most 0.008 mVpp, so these outliers are the time step's error (pending,
`ripple-dc-step`, `doc/failures.md`). (2) At slow, ramps through each comparator's own threshold gave 17.34 ps for one
comparator in a scratch run on commit e76b05f, against 14.28 ps from the shared triple then (pending,
`skew-method`). (3) The op-amp's start-up detector no longer spoils the first conversions under mismatch
(`doc/failures.md`), so every sample now passes the code pick, but the sampling instants still move by
hundreds of picoseconds (pending).

At full scale the residue's margin to ±Vref is 0.918, 0.908 and 0.103 mV at tt, slow and fast, and the
differential kick at the input pins at `phi1e`'s midpoint is 0.085, 0.258 and 0.189 mV (`function`). `convert`
picked codes 31, 33 and 37, and took 29.0 CPU-minutes at tt by its own count, over the 20 minutes that the
main job may take (pending). `settling` now takes steps of up to 2 ns outside the edges, where it took
0.5 ns, and at fast its floor of 0.163 mV came near its figure of 0.167 mV, against 0.019 mV in the run of
commit c3911c8. The row and its floor share are still met.

The drawn core (`layout/core.tcl`, picture in `doc/core_layout.png`) passes DRC, LVS, extraction and its
planted fault in `signoff run signoff/core.toml` on commit 62c5575. On its extracted layout the six
sampling edges spread by 1.51 ps at tt, 1.47 ps at slow and 1.40 ps at fast (`smp_spread`, met), and the
comparator finds its threshold within 0.4 mV of the ideal one at every corner. It decides 1 mV past that
threshold in 2.18 ns at tt, 2.98 ns at slow and 1.91 ns at fast (`comparator_decision`, pending). The
extracted delay line and clock generator put the sampling edges 3.15 ns after the fall of `clk` at code 32
at tt, against 0.85 to 1.85 ns in the plan and 1.73 ns in the core's schematic (pending). The core carries
16.1 pF of wiring on 0.42 mm².

In the `.ci/run` of commit a734e62 the stage benches took 623 minutes, each run's from its first file to its last with eight runs at
once, and the core's 24 more, and `.ci/run` took 94 minutes on eight cores, against the 240 CPU-minutes that the whole run must stay within
(pending): 222 in `vdda_ripple`'s 11 runs, 120 in `skew`'s 23, 99 in `convert`, 52 in `delay`, 43 in
`vddd_ripple`, 35 in `function`, 25 in `settling`, 23 in `oor` and 4 in `startup`. The run of commit
c3911c8 took 808 and 26. A whole-stage conversion costs some 12 s alone and some twice that with eight
runs sharing the machine, and every transient repeats a 52 s operating-point transient (`doc/runs.md`).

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
