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

## Operation

The stage tracks while `clk` is high. At the falling edge of `clk`, `phi1e` opens the MDAC's top-plate
switches and the op-amp's reset together, which holds the MDAC's sample, and `phi1` then releases the
bootstrapped bottom-plate switches. The six sub-ADC comparators sample the input on capacitors of their
own, at the falling edge of their sampling clock (`smp0` to `smp5`), which the delay line sets by its
code. Their bottom plates move to the ladder's taps only after both `phi1` and their own sampling edge
have fallen, and the latches fire after that. The decoder drives the DAC controls of three unit
capacitors during `phi2`, and the op-amp settles the residue `Vres = 4 Vin - D Vref`, `D = sum(d) - 3`,
by the rising edge of `clk`, where the next stage samples it. The two out-of-range comparators sample the
residue at that edge, fire 2 ns later and report the previous conversion on `oor_hi` (while `d5 = 0`) and
`oor_lo` (while `d0 = 1`).

| Port | Direction | Description |
|---|---|---|
| `vinp`, `vinn` | input | 1 Vpp differential full scale, common mode 0.9 V |
| `vrefp`, `vrefn` | input | 1.15 V and 0.65 V, DAC levels only, no DC current |
| `vladp`, `vladn` | input | 1.15 V and 0.65 V, the ends of the comparators' ladder |
| `vcm`, `vcmi` | input | 0.9 V (residue and comparator common mode, DAC mid level) and 0.5 V (MDAC top plates while tracking) |
| `clk` | input | 10 MHz, tracking while high |
| `c5` to `c0` | input | Trim code of the sub-ADC's sampling delay, static |
| `voutp`, `voutn` | output | Residue, valid at the end of `phi2`, for a next stage of 0.5 pF a side |
| `d0` to `d5` | output | Thermometer code, valid from `phi2` to the next decision |
| `oor_hi`, `oor_lo` | output | Qualified out-of-range events of the previous conversion |
| `vdda`, `vddd`, `vss` | supply | 1.71 to 1.89 V each, one ground |

## Results

Every figure below comes from the schematic (estimated wire loads, no layout yet), from the whole
`signoff run` of commit a71f567 made by `.ci/run` on a fresh clone, unless its line names another run.
That run ended SIGNOFF OPEN: every row that it missed stands on the pending list (`signoff/pending`)
with its reason.

| Row | Limit | tt | slow | fast | |
|---|---|---|---|---|---|
| `function_typical` | 0 gross errors | 0 | | | met |
| `function_corners` | 0 gross errors | 0 | 0 | 0 | met |
| `power` | ≤ 5 mW | 2.19 | | | met |
| `settling` | ≤ 1 mV | 0.052 | 0.027 | 0.037 | met |
| `digital_ripple` | ≤ 25 ps | 23.2 | 33.6 | 13.9 | pending (1) |
| `analog_ripple` | ≤ 0.2 mVpp | 2.07 | 0.67 | 1.59 | pending (1) |
| `analog_ripple_mismatch` | ≤ 0.2 mVpp, 8 samples | 0.25 to 2.72 | | | pending (1) |
| `opamp_dm_stability` (3) | ≥ 60° | 91.8 | 94.6 | 91.3 | met |
| `opamp_cm_stability` (3) | ≥ 45° | 103.4 | 103.0 | 103.8 | met |
| `opamp_reset_stability` (3) | ≥ 45° | 58.3 | 54.1 | 54.3 | met |
| `startup` | 0 blocks | 0 | 0 | 0 | met |
| `oor_events` (project) | 0 conversions | 0 | 0 | 0 | met |
| `delay_monotonic`, `delay_step`, `delay_range` | > 0, ≤ 20 ps, ≥ 800 ps | 15.78, 16.26, 1013 | 17.54, 18.39, 1142 | 13.84, 14.11, 882 | met |
| `tap_after_sample` (project) | ≥ 0 ps | 310 | 421 | 248 | met |
| `residue_after_trim` | ≤ 0.5 V | 0.4953 (2) | | | pending, outside CI |
| `skew_after_trim`, `skew_after_trim_mismatch` | ≤ 40 ps | not measured (4) | | | pending, outside CI |
| `model_agreement`, `sndr`, search and flow rows | | not built | | | pending |

(1) Both ripple benches put breakpoints every 50 ps near each sampling instant
(`benches/breakpoints.inc`). Without them, in the run of commit 2394e68, the sub-ADC's edges at fast moved
by -52 to +97 ps from one edge to the next instead of following the ripple, and the figures were 97.2 ps
and 25.9 mVpp. The sine case sets `analog_ripple` at every corner and sample, and the DC cases stay
within 0.03 mVpp.
(2) `make convert` (`runs/convert.txt`) on commit 2713018, before the op-amp's zero resistor went from
700 to 915 ohm: code 49 from a skew of -253.7 ps at code 32, 100 conversions. Its `gross_errors` line
compares the residue with the input at the `clk` pin's falling edge, about 1.3 ns before the MDAC's
instant, so on the 47.3 MHz sine it does not measure the stage's error and is not a row.
(3) `signoff sim signoff/quillo.toml loop` at the three corners after the loop bench's next-stage switch
became low-Vt like the whole-stage fixture's (schematic).
(4) `signoff sim long/quillo_long.toml skew --corner tt` on commit 924530f (`runs/skew-tt.txt`) stopped at
its repeat check: one comparator's decision at a ramp delay of -24 ps differed on the repeat. The skew
bench has no breakpoints at the sampling instants yet, which the ripple benches needed for the same reason.

At full scale the residue's margin to ±Vref is 0.45 mV at tt, 0.98 mV at slow and 0.88 mV at fast. The
differential kick at the input pins, read at the midpoint of `phi1e`, is 0.15, 0.43 and 0.07 mV against
the plan's 0.3 mV. That reading falls where the comparators' sampling kick crosses zero, so it
understates the kick at the MDAC's instant.

The whole run took 48 minutes on eight cores (311 CPU-minutes). These are the minutes that each
bench's runs took in it, summed over corners and samples, with up to eight runs at once. On two cores
the 311 CPU-minutes would take some two and a half hours, mostly for the eleven `vdda_ripple` runs.

| Bench | Runs | Minutes |
|---|---|---|
| `function` | 3 | 25.8 |
| `settling` | 3 | 25.1 |
| `vdda_ripple` | 11 | 176.7 |
| `vddd_ripple` | 3 | 29.1 |
| `oor` | 3 | 25.0 |
| `loop` | 3 | 0.2 |
| `startup` | 3 | 4.4 |
| `delay` | 3 | 34.7 |
| fault `swapped_taps` (`function` at tt) | 1 | 4.4 |

Block figures from the designers' block benches (schematic, `benches/blocks/`) are in
`doc/failures.md` where they bear on a failure. The datasheet is not written yet.

## Set-up

On a machine with the tools below, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make convert` | The main job: builds the netlists from the xschem sources and converts 100 samples of the full-scale 47.3 MHz tone at the typical corner (`signoff sim long/quillo_long.toml convert --corner tt --samples 0`), recorded in `runs/convert.txt`; about an hour. It exits with 1 while `model_agreement` has no model to compare |
| `bash .ci/run` | Installs what it uses, builds everything, runs the tests (`make test`: pytest, then `signoff run signoff/quillo.toml`) and prints the pending list |

The project needs `signoff`, the sign-off command on this machine's PATH, which runs the benches at every
corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. It also needs ngspice, xschem and the sky130A PDK under `$PDK_ROOT`, and Python 3 with the
packages of `requirements.txt` (numpy, scipy, matplotlib, pytest).

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: `mdac`, `bootstrap`, `opamp`, `bias`, `comparator`, `ladder`, `decoder`, `delay_line`, `clock_gen` |
| `spice/` | The levels above them: `core` (comparator row, decoder, delay line, clock generator) and the top cell `quillo` |
| `benches/` | ngspice decks of the whole stage (`stage.inc` is their shared fixture) and of blocks (`benches/blocks/`) |
| `quillo/` | Measurement code (edges, skew, ripple, conversions, out-of-range events) and the command benches |
| `tests/` | pytest tests of the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | `quillo.toml`, the locked limits and the pending list |
| `doc/` | The design review table and the design failures |

## Sign-off configuration

`signoff/quillo.toml` includes the locked limits (`signoff/quillo.limits.toml`), lists the leaf cells,
whose netlists `make netlists` writes from the xschem sources, and runs these benches at the three
corners (tt 1.8 V 27 °C; ss 1.71 V -40 °C with high passives; ff 1.89 V 85 °C with low passives), with
fixed-seed mismatch where a row asks for it. Every whole-stage bench drives the stage through
`benches/stage.inc` (50 ohm sources with 200 ps edges, the next stage's switch and 0.5 pF a side) and
converts three samples before any that it judges, while the common-mode feedback settles from the
operating point.

| Bench | Rows | What it does |
|---|---|---|
| `function` | `function_typical`, `function_corners`, `power` | 24-step staircase from -Vref to +Vref at code 32; also prints the full-scale margin of the residue and the differential kick at the input pins at the midpoint of `phi1e` |
| `settling` | `settling` | Worst residue steps, converted with the normal and a four-times-longer amplify phase |
| `delay` | `delay_monotonic`, `delay_step`, `delay_range`, `tap_after_sample` | Clock generator and delay line with estimated comparator loads, code stepped each period |
| `vddd_ripple` | `digital_ripple` | 50 mVpp at 1.3 MHz on `vddd` at code 63, against the same run without it; also prints the MDAC's shift |
| `vdda_ripple` | `analog_ripple`, `analog_ripple_mismatch` | 20 mVpp at 1 MHz on `vdda`, three DC inputs and a full-scale 47.3 MHz sine |
| `oor` | `oor_events` | Full-scale 47.3 MHz sine at codes 8 and 56; each qualified out-of-range output against the residue and code of its conversion |
| `loop` | `opamp_dm_stability`, `opamp_cm_stability`, `opamp_reset_stability` | `.ac` loop gains of the op-amp with the MDAC around it |
| `startup` | `startup` | Bias reference and clocked op-amp after supply ramps of 100 ns and 10 us from 0 V |

Two benches that first pick the trim code are too long for CI, because the whole stage simulates at
about 10 s a clock period. They run outside CI with `long/quillo_long.toml`, which adds them to the main
configuration, and their rows stay on the pending list.

| Bench | Rows | What it does |
|---|---|---|
| `convert` (`make convert`, output in `runs/convert.txt`) | `residue_after_trim`, `model_agreement` | Picks the code from the transistors, then converts 100 samples of the full-scale 47.3 MHz sine |
| `skew` (`make skew`, output in `runs/skew.txt`) | `skew_after_trim`, `skew_after_trim_mismatch` | Picks the code, then measures the skew of all six comparators by the ramp method |

`skew` picks the code as `convert` does and then finds the flip point of each of the six comparators on rising and falling ramps of the
full-scale slope (0.149 mV/ps) by bisection of the ramp's delay in one ngspice process. The skew is the
difference of the MDAC's two samples at the flips over twice the slope. Until the model and the trim
search exist, `skew` and `convert` take their code from the transistors: the delays at codes 0, 32 and 63
and the skew of one comparator at code 32 give the code nearest zero skew.

`make mismatch-margins` runs `function` and `convert` on ten mismatch samples and records the
full-scale margins in `runs/`.

`make crossed-corners` runs each block's short bench of `benches/blocks/`, with `delay`, `loop` and `startup`, once
at the crossings of supply, temperature and passives that the three corners leave out, and records the
output in `runs/crossed-corners.txt`, failures too. Its configuration, `crossed/quillo_crossed.toml`,
includes the main one and adds these corners and a row for each block budget that a block bench prints.
`runs/crossed-loop.txt` and `runs/crossed-startup.txt` hold `signoff sim` of `loop` and `startup` alone at
the same corners, made after the op-amp's zero resistor changed and before the loop bench's next-stage
switch became low-Vt.
It does not run in CI.

| Corner | Process | vdda, vddd | Temperature | Passives |
|---|---|---|---|---|
| `slow_cold_1v89` | ss | 1.89 V | -40 °C | res and cap high |
| `slow_hot` | ss | 1.71 V | 85 °C | res and cap high |
| `fast_hot_1v71` | ff | 1.71 V | 85 °C | res and cap low |
| `fast_cold` | ff | 1.89 V | -40 °C | res and cap low |
| `slow_low_passives` | ss | 1.71 V | -40 °C | res and cap low |
| `fast_high_passives` | ff | 1.89 V | 85 °C | res and cap high |
| `sf`, `fs` | sf, fs | 1.8 V | 27 °C | typical |

The run of `make crossed-corners` recorded in `runs/crossed-corners.txt` (schematic, seed 1) found every
block working at every crossing, with no missing edge and no decoder error. It found the op-amp's reset
margin at 40.7° at `slow_low_passives`, so the zero resistor of the op-amp's compensation went from
700 ohm to 915 ohm, and the loop bench was run again at the crossings (`runs/crossed-loop.txt`) and at the
locked corners. The locked rows that these benches feed are met everywhere but one:

| Figure | Limit | Worst crossing | Locked corners |
|---|---|---|---|
| Op-amp reset phase margin | ≥ 45° | 43.3° at `fast_cold`, 45.95° at `slow_low_passives` | 58.3°, 54.1°, 54.3° |
| Op-amp differential and common-mode margins | ≥ 60°, ≥ 45° | 90.4°, 103.1° | 91.3° or more, 103.0° or more |
| Delay step, smallest and largest | > 0, ≤ 20 ps | 12.9 ps, 19.1 ps | 13.8 ps, 18.4 ps |
| Delay range | ≥ 800 ps | 831 ps at `fast_cold` | 882 ps or more |
| Tap margin (project) | ≥ 0 ps | 242 ps | 248 ps or more |
| Start-up | 0 blocks | 0 at every crossing | 0 |

At `fast_cold` the loop bench's reset operating point has an output common mode of 0.719 V, while the
startup bench's transient at that corner holds 0.909 V (`runs/crossed-startup.txt`, 0 failures at every
crossing), so that margin belongs to a point that the circuit does
not reach in operation, and the margin at its real point is not measured yet. Of the block budgets, the
delay line's mean step falls to 13.21 ps at `fast_cold` (13.3 ps floor), and the comparator misses its
front-end and decision budgets at `slow_low_passives` (29.0 ps spread, 1278 ps at 1 mV), as it misses the
front-end budget at tt and slow already. At `slow_cold_1v89` the comparators' thresholds show ±8.3 mV of
systematic error on the outer pairs without mismatch, which no row holds yet. These misses stand on the
pending list. The block-bench figures other than the loop's come from the op-amp with the 700 ohm
resistor, and only `loop` and `opamp_settling` depend on it.
