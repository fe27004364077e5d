# Design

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

Two choices hold the stage's figures under mismatch. The MDAC's differential sample is held by one
12/0.15 switch between the two top plates, whose channel charge splits evenly between equal sides, while
two 2/0.15 switches hold the top plates' common mode at `vcmi` and a dummy keeps the load on `phi1e`.
Separate switches on each top plate had left up to 3.4 mV of offset at the residue. The delay line and the
`phi1e` replica in the clock generator each mirror their starving current from 1/1 nfet and 4/1.4 pfet
units, about 3 % of current a sigma, so the sub-ADC's sampling edges and the MDAC's instant move together
by tens of picoseconds rather than hundreds.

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

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: `mdac`, `bootstrap`, `opamp`, `bias`, `comparator`, `ladder`, `decoder`, `delay_line`, `clock_gen` |
| `spice/` | The levels above them: `core` (comparator row, decoder, delay line, clock generator) and the top cell `quillo` |
| `layout/` | `core.tcl`, the Magic script that draws `core` and its three children, and `picture.py` |
| `benches/` | ngspice decks of the whole stage (`stage.inc` is their shared fixture) and of blocks (`benches/blocks/`) |
| `quillo/` | Measurement code (edges, skew, ripple, conversions, out-of-range events) and the command benches |
| `tests/` | pytest tests of the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | `quillo.toml`, the locked limits, `core.toml` for the drawn core and the pending list |
| `doc/` | The design review table and the design failures |

## Verification

`signoff/quillo.toml` includes the locked limits (`signoff/quillo.limits.toml`), lists the leaf cells,
whose netlists `make netlists` writes from the xschem sources, and runs the benches below at the three
corners (tt 1.8 V 27 °C; ss 1.71 V -40 °C with high passives; ff 1.89 V 85 °C with low passives), with
fixed-seed mismatch where a row asks for it. Every whole-stage bench drives the stage through
`benches/stage.inc` (50 ohm sources with 200 ps edges, the next stage's switch and 0.5 pF a side). Its
operating point comes from a 1 us transient (`optran`), 400 ns in the sine runs of `vdda_ripple`, whose run
without ripple takes out the drift, and it converts three samples before any that it judges, while the
common-mode feedback settles.

| Bench | Rows | What it does |
|---|---|---|
| `function` | `function_typical`, `function_corners`, `power`, `switch_voltage` | 24-step staircase from -Vref to +Vref at code 32; also prints the full-scale margin of the residue, the differential kick at the input pins and the largest terminal voltage of a bootstrap or MDAC switch device |
| `settling` | `settling`, `settling_floor_share` | Worst residue steps, converted with the normal and a four-times-longer amplify phase; a third run with one breakpoint moved by half a step gives the floor |
| `delay` | `delay_monotonic`, `delay_step`, `delay_range`, `tap_after_sample`, `mdac_instant_spread`, `delay_floor`, `mdac_instant_spread_floor` | Clock generator and delay line with estimated comparator loads, code stepped each period; a second pass with the pacing tone moved by half a period gives the floors |
| `vddd_ripple` | `digital_ripple`, `digital_ripple_floor`, `digital_ripple_floor_share` | 50 mVpp at 1.3 MHz on `vddd` at code 63, judged on five sampling edges that meet the ripple from crest to trough, against the same run without it; a third run without ripple, its pacing tone moved by half a period, gives the floor |
| `vdda_ripple` | `analog_ripple`, `analog_ripple_mismatch`, `analog_ripple_floor`, `analog_ripple_floor_share` | 20 mVpp at 1 MHz on `vdda`. Five conversions sample a full-scale 47.3 MHz sine at its rising zero crossing, where its slope is steepest, against the same run without ripple, at `reltol=2e-4` with the pacing tone. Three DC inputs of five conversions each are read on their own at the default tolerances. At the corners a third run on the sine without ripple, its tone moved by half a period, gives the floor |
| `convert` | `residue_after_trim`, `residue_floor_share`, `model_agreement` | Picks the trim code from the transistors, then converts 100 samples of the full-scale 47.3 MHz sine in the same ngspice process, and repeats the conversion that set the peak at the same phase of the sine for the floor |
| `oor` | `oor_events` | Full-scale 47.3 MHz sine at codes 0 and 63; each qualified out-of-range output against the residue and code of its conversion |
| `loop` | `opamp_dm_stability`, `opamp_cm_stability`, `opamp_reset_stability` | `.ac` loop gains of the op-amp with the MDAC around it |
| `startup` | `startup` | Bias reference and clocked op-amp after supply ramps of 100 ns and 10 us from 0 V |
| `skew` | `skew_after_trim`, `skew_after_trim_mismatch`, `aligned_code`, `aligned_code_typical`, `skew_floor`, `skew_floor_share` | Picks the trim code as `convert` does, then measures the six comparators' skew at it from one triple of ramps |

Every bench that times an edge or reads a moving sample includes `benches/pace.inc`. It forces steps of
about 3.5 ps from each fall of `clk` to the last timed edge with the truncation error of a 10 GHz tone on a
capacitor of its own, and sets `trtol=1` and `chgtol=1e-13`. Breakpoints are not used for this, because
ngspice restarts its integration at first order at each one. Outside the window the largest step is 2 ns.

`skew` (`make skew`) is the held-sample ramp method of the plan. In one paused transient it measures the
stage's gain error and the clock edges at codes 0, 32 and 63, fires a triple of ramps at code 32, picks
the code that brings the middle of the six skews to zero, and fires a second triple at that code. A triple
is a rising and a falling ramp of the full-scale slope through zero at one delay, and a second rising ramp
800 ps later. Every comparator sees the ramps cross its own threshold at delays of its own, so its held
sample (the top-plate differential when its latch clock rises) on the three conversions gives its sampling
instant. The settled residue of the same conversions gives the MDAC's, read as vres / (4 (1 - ε)) + D Vref / 4.
Every decision must agree with its held sample wherever that lies more than 10 mV from zero. The second
rising ramp holds the input at the instants about 119 mV below zero, so at the trim code comparator 2's
flip must lie between the two rising ramps, with both held samples beyond 10 mV. At the corners a second
triple with the pacing tone moved by half a period gives `skew_floor_ps` and its share of the margin,
and the mismatch samples leave it out.

A comparator's instant depends on the input level at its front end, and the shared triple holds every
comparator near zero input. At tt and fast it agrees with ramps through each threshold within 1.0 ps, while at slow
its worst skew reads 3 ps low (`doc/runs.md`).

The pacing tone is on only in the timed conversions, from just before the fall of `clk` to 0.3 ns after
the last sampling edge, and again from 0.45 ns before the latch clock, while the bottom plates settle on
their taps, to 0.1 ns after it. Pacing only around the sampling edges moved the skews by 13 ps
(`doc/failures.md`).

`make mismatch-margins` runs `function` and `convert` on ten mismatch samples and records the full-scale
margins in `runs/`. `make crossed-corners` runs the block benches of `benches/blocks/` with `delay`,
`loop` and `startup` at the crossings that the three corners leave out (`doc/runs.md`).

## Layout

`layout/core.tcl` draws `comparator`, `delay_line`, `clock_gen` and `core` in Magic from the kit's device
generators and straight wires. Each cell is a device table, read from the schematic's netlist in
`build/netlist` with a large device split into equal units, and a list of rows. Every device has its own guard ring,
and is drawn without its lower gate contact. The units of a row are aligned on their upper edges. Every row has a
channel of metal-3 tracks above it, which each terminal reaches on a metal-2 stub (metal 4 for the MIM
capacitors), and a net in more than one row, or a port, runs on a metal-4 column near its terminals. A source
and a drain on the same net are joined on metal 2 and share one stub. Ports leave each cell at its upper edge
on those columns. A changed size in a schematic reaches the layout with the next `make layout`, and a new
device of the comparator, or a new load unit of the delay line, needs a place in its cell's rows.

The comparator's two halves mirror each other with the partners of every differential pair swapped, and
so does its wiring, so that `tp` and `tn` see the same wires. Its input pair and its sampling capacitors
are common-centroid as quads over two rows (A A | B B below, B B | A A above), because a common-centroid
group within one row maps each net onto itself under the mirror. A net without a partner has a column on
each side of the axis and spans its own mirror image in every mirrored channel. A pair whose tracks would
overlap (`tp` and `tn`, `bp` and `bn`, `xp` and `xn` in some channels) gets two tracks of its own at the top
of its channel between grounded shields, and the stubs of the lower net run on to the upper track. The
latch's output buffers stand next to it, and each set-reset gate on the side of the buffer that drives it,
so that `outp_b`, `setb_p` and their partners stay within their halves. The row of logic gates, which has no mirror, lies above every row that holds a top plate,
with the n and p devices of each gate side by side. The dummy comparators have the same devices with every
terminal on `vss` or `vddd`.

The delay line's 80 load units (7 binary, 56 thermometer and 17 fixed) sit in one array of two rows of
equal units, with the units of each thermometer element spread along it. The gates of each row are joined by
a metal-1 strap, which reaches the column of `x` on a single stub. The starved stage and its output buffers
lie in the row above the array, in signal order, and `y`, `x`, `y1`, `y2` and `inb` take the lowest
tracks of that channel, each with a free track above it. The switch inverters, the code logic and the bias
circuit lie below the array.

`core` holds, from left to right, a dummy, `xoorh`, `xcmp0` to `xcmp2`, `xdelay`, `xcmp3` to `xcmp5`,
`xoorl` and a dummy, with a bus channel above the row. The clock generator is turned over above the bus
channel, centred on the delay line, and its ports come down on metal 2 so that they cross the row's
metal-4 columns without touching them. The branches to `smp0` to `smp5` have equal lengths and the same
neighbours. Each runs on a track of its own between grounded shields, above the bus and in every channel
of the clock generator, and is as long as the longest branch there, the shorter ones carried on past their
last terminal. Above the bus a free track separates each branch from its shields. The trunk and leaf drivers of the tree lie in the clock
generator's top row, next to its ports, and each leaf's nfet stands as far from its pfet as in every other
leaf. The trunk takes the lowest track of that row's channel. In the clock generator the branches' columns keep three pitches from every other column, with a
grounded column on either side.

| Cell | Size (um) | Units |
|---|---|---|
| `comparator` | 90 x 83 | 122 |
| `delay_line` | 132 x 136 | 299 |
| `clock_gen` | 200 x 218 | 429 |
| `core` | 1053 x 401 | |

`make layout` writes `build/gds/CELL.gds` (one Magic run for each cell), and `make picture` draws
`doc/core_layout.png` from `core.gds`. `signoff/core.toml` judges DRC, LVS and extraction of the four
cells against their netlists, `core` against `spice/core.spice`, and holds two rows on the extracted
layout, `comparator_decision` (`benches/comparator_decision.sp`) and `smp_spread`
(`benches/core_tree.sp`). Its planted fault `shorted_tree_branches` draws comparator 2's sampling
branch onto comparator 3's track, which LVS of `core` must catch.
