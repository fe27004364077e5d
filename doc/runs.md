# Recorded runs

These runs are too long for CI, or were made once to answer a question, and are recorded in `runs/` with
their output, failures too. Every figure comes from the schematic, with estimated wire loads.

## Full-scale margin under mismatch

`make mismatch-margins` runs `function` and `convert` at tt on ten mismatch samples. Its `function` half ran
as `signoff sim -j 3 signoff/quillo.toml function --corner tt --samples 10` on commit 79a224d (schematic),
before the MDAC's differential top-plate switch, and again with `-j 4` on commit ac6d075, after it, with the
second run's output in `runs/mismatch-margins-function.txt`. The margin is the smallest distance of a residue
from ±Vref over the 24-step staircase, whose end steps are full scale. The residue offset is the residue's
error against 4 vin - D Vref at the step of +22 mV.

| Figure | Commit 79a224d | Commit ac6d075 |
|---|---|---|
| Full-scale margin, no mismatch | 0.918 mV | 0.879 mV |
| Full-scale margin, 10 samples | -3.448 to +0.722 mV | -0.371 to +0.831 mV |
| Samples with a negative margin | 9 | 3 |
| Samples with a gross error | 9 | 3 |
| Residue offset, standard deviation over the samples | 2.1 mV | 0.86 mV |

A sample's mismatch draw follows the order of the devices in the netlist, so the same sample number draws
differently once the MDAC has two more devices, and only the spreads can be compared. After the change the
residue offset follows -0.38 times the op-amp's output difference at the end of reset, with a correlation of
-0.58, and 0.70 mV of its spread is left unexplained.

The `convert` half ran as `signoff sim -j 3 signoff/quillo.toml convert --corner tt --samples 10` on the
schematics of commit e7e3e8f, with the differential top-plate switch and the long-channel bias mirrors,
and its output is in `runs/mismatch-margins-convert.txt`. On the 47.3 MHz sine the residue peaks at 0.49542
to 0.49696 V over the ten samples, at least 3.04 mV inside Vref, against 0.49572 V without mismatch. The
code picks run from 26 to 36, and the repeat of each peak's conversion agrees within 0.117 mV.

## MDAC under analog supply ripple

`benches/blocks/mdac_ripple.sp` drives the MDAC and both bootstraps with the full-scale 47.3 MHz sine through
50 ohm, with clocks from kit inverters timed like the clock generator at code 32, and compares the held
sample with and without 20 mVpp at 1 MHz on vdda over 10 conversions. A third run without ripple, its 5 ps
breakpoints moved by 2 ps, gives the floor. `signoff sim crossed/quillo_crossed.toml mdac_ripple` on commit
0e738f9 (schematic) gave these figures, against 0.2 mVpp for the ripple and 0.05 mVpp for the floor:

| Corner | Ripple (mVpp) | Floor (mVpp) |
|---|---|---|
| tt | 0.0203 | 0.0014 |
| slow | 0.0371 | 0.0007 |
| fast | 0.0144 | 0.0020 |

The MDAC's own sampling network therefore moved by a tenth of the whole stage's `analog_ripple` of that
time, whose sine case was set by the time step at the clock path's edges (`doc/failures.md`). With the
pacing tone the whole stage gives 0.0845 mVpp at tt and 0.122 mVpp at slow.

## Skew after trim

`skew` on the tree of commit e76b05f (schematic) gave these figures, each from `signoff sim signoff/quillo.toml
skew --corner CORNER --samples 0` with its output in `runs/skew.txt`. A corner run is 12 conversions, a
mismatch sample 9.

| Figure | tt | slow | fast |
|---|---|---|---|
| Skew at code 32, middle of the six | 20.01 ps | -3.31 ps | -67.99 ps |
| Trim code | 31 | 32 | 37 |
| Skews at the trim code, comparators 0 to 5 | -2.68, -1.78, -1.08, -0.99, -1.53, -2.39 ps | -5.66, -9.42, -14.10, -14.28, -9.64, -5.62 ps | 8.06, 8.77, 9.04, 9.00, 8.64, 7.88 ps |
| `skew_ps` | 2.68 ps | 14.28 ps | 9.04 ps |
| `aligned_code` | 31 | 33 | 36 |
| `skew_floor_ps` | 0.251 ps | 0.597 ps | 0.612 ps |
| `skew_floor_share` | 0.0067 | 0.0232 | 0.0198 |
| Gain error | 0.4347 % | 1.2856 % | 0.6217 % |
| CPU-minutes | 7.20 | 7.06 | 7.53 |

On two mismatch samples at tt (`--samples 2`, same tree) the first gave 251.63 ps at code 63 in 6.64
CPU-minutes, and the second stopped on an implausible gain error of -17.2 %. Both are design failures
(`doc/failures.md`).

The per-comparator bench that it replaces (`signoff sim long/quillo_long.toml skew --corner tt --samples 0`
on commit 7a0caf8, schematic, 42 conversions) gave code 31, skews of -1.11, -1.65, -1.24, -1.39, -1.93 and
-2.26 ps and a floor of 0.372 ps in 28.44 CPU-minutes at tt. A scratch run on the tree of commit 7606b79
(schematic) fired both kinds of triple at code 31 at tt with the same pacing windows:

| Comparator | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| Three ramps through each threshold (ps) | -2.37 | -2.30 | -1.67 | -1.59 | -2.46 | -2.51 |
| One triple through zero (ps) | -2.54 | -1.63 | -0.95 | -0.89 | -1.46 | -2.34 |

The same scratch run on the tree of commit e76b05f (schematic) gave at slow, at code 32:

| Comparator | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| Three ramps through each threshold (ps) | 17.34 | -0.35 | -12.85 | -15.03 | -3.28 | 9.78 |
| One triple through zero (ps) | -5.66 | -9.42 | -14.10 | -14.28 | -9.64 | -5.62 |

and at fast, at code 37:

| Comparator | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| Three ramps through each threshold (ps) | 7.78 | 8.10 | 8.17 | 8.30 | 8.19 | 7.98 |
| One triple through zero (ps) | 8.06 | 8.77 | 9.04 | 9.00 | 8.64 | 7.88 |

The two methods agree within 1.0 ps at tt and fast but not at slow, where the outer comparators sample up to 23 ps
later when the ramp crosses their own thresholds. A comparator's instant depends on the input level at its
front end, whose time constant spreads by 30 ps over the input range at slow (`signoff/pending`,
`crossed-comparator`). The shared triple samples every comparator near zero input, so it misses that
spread, and its worst skew at slow is 14.28 ps against 17.34 ps from the ramps through each threshold.
Both meet the 40 ps of `skew_after_trim`. The two methods also differ in the bottom plates' step onto the
taps, which in the shared triple is the threshold less the input at release.

The code pick's triple at code 32 is centred on the comparators' first guess and not on the MDAC, whose
instant it read 3.4 to 6.9 ps earlier than the centred triple did (at tt and slow). The trim code can
therefore be one code from `aligned_code`, as at fast. The figures come from the centred triple.

## Cost of a whole-stage transient

A scratch deck of the whole stage at code 32 on a full-scale 47.3 MHz sine, run alone at tt with
`.option klu` (tree of commit fcd41a8, schematic), spent 54 s before its first step: 40 s expanding the
kit's device subcircuits for some 1500 transistors and 14 s parsing. The 1 us operating-point transient
(`optran 0 0 0 10n 1u 0`) took 52 s, and every `tran` of a deck repeats it. The conversions cost 12.3 s each
at the default tolerances, with 242 accepted and 223 rejected time points a conversion, most of them within
5 ns of the edges of `clk`. A larger `itl4` left the rejections unchanged, `method=gear` and `trtol=3` cost 40 %
more, and `.option bypass=1` cost 18 % less but moved the residues by up to 1.6 mV. With six such decks
sharing the machine, the operating-point transient and five conversions took 102 s at the defaults, 203 s at
`trtol=1`, which the pacing include sets, and 165 s at `reltol=2e-4`.

An `option` command between two `tran` commands applies to the second, which then reads the same residues
as a deck that sets the option from the start. An `option` command while a transient is paused has no
effect on its resumed part.

The `.ci/run` of commit 30b7571 spent 356 minutes in the stage's benches against 623 in that of commit
a734e62, although its DC cases of `vdda_ripple` and its `settling` now run at `reltol=2e-4`, which took
about 1.8 times the Newton iterations in single runs. Between the two, the MDAC gained its differential
top-plate switch and the delay line and `phi1e` replica their long-channel bias mirrors. `vdda_ripple` went
from 222 to 122 minutes, `skew` from 120 to 77 and `convert` from 99 to 62. The cause of the drop has not
been traced.

## Crossed corners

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

The run recorded now in `runs/crossed-corners.txt` is the target's command with `-j 7` in place of `-j 3`, on
the schematics of commit 30b7571 (the circuit of the last `.ci/run`, with the long-channel bias mirrors and
the differential top-plate switch). It exits 1, and these locked rows and budgets are missed at crossings:

| Figure | Limit | Worst crossing | Commit 6d1b717, or the earlier run where it says before |
|---|---|---|---|
| Delay step, largest | ≤ 20 ps | 20.91 ps at `fast_high_passives` | 19.76 ps |
| Delay range | ≥ 800 ps | 718 ps at `slow_low_passives` | 781 ps |
| Delay floor (project) | ≤ 0.2 ps | 0.377 ps at `slow_cold_1v89` | not run |
| Op-amp reset phase margin | ≥ 45° | 29.1° at `fast_cold` | not run |
| Op-amp loops at `fast_high_passives` | found | no common-mode unity-gain crossing | 104.5° common mode, 63.6° reset |
| Start-up | 0 blocks | 1 at `slow_low_passives` | 2 |
| Op-amp settling (block budget) | ≤ 40 ns | 44.8 ns at `slow_low_passives` | not run |
| Op-amp power (block budget) | ≤ 2 mW | 2.076 mW at `fast_hot_1v71` | 2.077 mW before |
| Delay line mean step (block budget) | 13.3 to 19 ps | 11.48 ps at `slow_low_passives` | not run |
| Comparator front end and decision (block budgets) | ≤ 40 ps, ≤ 1000 ps | 95.7 ps and 1314 ps at `slow_low_passives` | 90.4 ps and 1278 ps before |

At `slow_low_passives` the op-amp's output common mode sits at 0.486 V in its settling bench and at 0.683 V
after the 100 ns supply ramp of `startup`, against about 0.9 V elsewhere, which points at the output-low
start-up circuit's change that ties `cmfb` to `pbias`. The block bench `clock_gen_timing` finds no falling
`oor_tap` in its window at any corner, on commit 6d1b717 as well, so it no longer fits its clock generator.
These misses stand on the pending list. The earlier run, described below, is kept for its history.

The earlier run of `make crossed-corners` (schematic, seed 1) found every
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

