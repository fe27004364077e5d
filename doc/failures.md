# Design failures

Each entry gives what failed, its cause and the fix.

## Netlists with an empty port list

The first netlists of `clock_gen` and `mdac` failed to simulate ("incomplete or empty netlist"). xschem
writes the top level as a commented subcircuit and wraps a long port list onto a `*+` line, and only
the `**.subckt` line had its comment mark taken off. The Makefile now uncomments the continuation lines
that follow the subcircuit line as well.

## Whole-stage runs far too slow

The first run of the comparator row with its clocks needed 10 minutes for 0.4 us. A print step of
20 ps in `.tran` also capped ngspice's internal step at 20 ps, and the default sparse solver was used.
With the KLU solver (`[spice] options` in `signoff/quillo.toml`) and a print step of 0.5 ns (0.2 ns in the
timing benches) the whole stage runs at about a minute a microsecond. Parsing and subcircuit expansion
of the kit's models then cost about 40 s for each ngspice process, so the benches change sources and
code pins with `alter` in one process instead of `alterparam` and `reset`, which would parse again.

## First conversion of the function bench overloaded

The first conversion of the staircase gave a residue of -584 mV at -Vref, with every later conversion
within 1.05 mV of its input (`function` at tt, schematic). The next stage's capacitors start from the
operating point, not from a previous residue, so the op-amp's first step is larger than any in
operation. The bench now converts one mid-scale sample before the staircase and judges the 24 after it.

## MDAC sampled 0.4 ns after its top plates opened

A ramp through +1/8 Vref showed the MDAC's sample following the input until about 1.75 ns after the
falling edge of `clk`, with `phi1e` at 1.49 ns (scratch ramp run at tt, schematic). The op-amp's reset
was clocked by `phi1`, so after `phi1e` opened the top-plate switches the summing node still reached the
op-amp's low-impedance output through the offset-storage capacitor and the closed reset, and the sample
was only held when `phi1` released the bottom plates. The op-amp's reset and refresh switches are now
clocked by `phi1e` in the top cell, and the MDAC holds its sample at about 1.31 ns, 0.2 ns ahead of
`phi1e`'s midpoint because the top-plate switch turns off early on the falling edge.

## Op-amp second stage without headroom

A PMOS second stage left no headroom, because `pfet_01v8` has a threshold of about 1.0 to 1.1 V at
L ≥ 0.5 um. The second stage is NMOS, with its tail gated by the first-stage outputs.

## Op-amp outputs latched at ground after a slow ramp

With the reset tying the gates to the outputs, the input pair stayed off while the second stage held the
outputs low, and lifting the gates alone was too weak at slow. An output-low detector now lifts the gates
to `vcm` and pulls the first-stage outputs down, which turns the second stage off. Below about 0.66 V of
output common mode the reset loop turns positive, so the detector trips at about 0.6 V (0.7 V at slow).
`startup` shows no failure at tt, slow or fast.

## Op-amp margins and gain at slow

The differential phase margin was 48° at slow because regular-Vt transmission gates in the feedback path
are nearly off at mid-rail, and the reset margin was 37° with an NMOS-only reset switch. Low-Vt
transmission gates throughout, a 24/0.35 low-Vt PMOS in the reset and a 700 ohm zero resistor give 94°
and 48.7°. The input pair's gate-drain capacitance loaded the floating gate and held the low-frequency
loop gain to 48 dB; 80 % neutralisation gives 55 dB. Settling took 41.8 ns at slow with a 1 pF Miller
capacitor; 0.8 pF gives 36.8 ns (`benches/blocks/opamp_settling.sp`).

## Stage gain error of 1.07 % at fast

The reset PMOS released about 1 ns late behind a weak inverter driving 0.15 pF, so the bottom-plate
switches' charge was stored on the offset capacitors. A stronger inverter and a slower bootstrap release
brought it to 0.14 %.

## Loop bench on a latched operating point

The op-amp's gates and common-mode nodes float at DC, so `.op` found the latched state or gave wrong
loop gains. The bench adds DC paths of its own (the input common mode with unity differential feedback,
a servo on the common-mode control node, `.nodeset`), and breaks the reset loop at a replica of the reset
switch biased at the same point, since breaking it at the switch's conductance was 8 % off.

## Comparator: slow, state-dependent decisions and outer-tap offset

The first StrongARM decided in about 1 ns and favoured its previous decision, because the set-reset
latch loaded its two outputs unequally. Equal buffer inverters, a larger tail and a regular-Vt 20/0.3
pair fixed it. The outer taps then showed 15 to 44 mV of systematic offset: the latch fired before the
bottom plates had settled on the taps, and its kick ran through unequal switch resistance at t3 and t13.
The latch clock is now gated by the tap-side switch, and 8 fF capacitors from the latch clock to each top
plate cancel the kick. Pre-discharging the tail on `tap` was tried and gave -44 mV, and was reverted. A
24/0.35 low-Vt PMOS in the top-plate switch gave -16 mV on one seed through injection mismatch, so the top
switch is NMOS only. With the input switch's PMOS well on `vddd` the front end's time constant spread by
55 ps at slow; the well is now on the input pin (31 ps).

## Ladder taps moved 8 to 13 mV

With 6 pF of decoupling and a 33 um tap switch, the comparators' bottom plates landing on the taps moved
them by 8 to 13 mV. Decoupling of 20, 14 and 8 pF on the outer, middle and inner taps and a 4/12 tap
switch bring the threshold error to 2.1 to 2.8 mV at the sub-ADC latch and about 3 mV at the
out-of-range latch (`benches/blocks/ladder_disturbance.sp`), still above the 2 mV budget.

## Duplicate device names in the decoder

The two flip-flops of the first decoder shared device names, and ngspice stopped with "device already
exists". The devices were renamed.

## Full-scale residue beyond Vref (function_typical, attempt 1)

With the residue read at the end of the amplify phase, every conversion of the staircase is within
0.6 mV of its input, but the residue at the two full-scale steps lies 0.17 mV beyond -Vref and 1.28 mV
beyond +Vref (`function` at tt, schematic), so both count as gross errors. At exactly ±Vref the residue
is Vref whatever the capacitor ratios, less the op-amp's gain error of about 0.14 %, which leaves the
plan's margin of about 1.2 mV. Here a residue offset of 0.55 mV and a magnitude excess of 0.72 mV use it
up. The errors of the inner segments depend on the step from the previous conversion (the first
conversion of each segment is off by up to 2.4 mV at the residue), which points at a memory effect, not
at the capacitor ratio or the op-amp's gain. Its cause is not found yet, so the row stays pending.

An earlier reading of the residue on the next stage's capacitors 3 ns after that stage's switch had
opened added the bench switch's own charge, about 5 mV at a full-scale residue. The residue is now read
0.5 ns before the rising edge of `clk`, while the op-amp still drives the load.

## Full-scale residue beyond Vref (function_typical, attempt 2)

The memory of attempt 1 follows the previous residue, not the DAC step. A +Vref input gave +2.3 mV at the
residue after a +0.5 V residue and -2.0 mV after a -0.5 V one, about 0.45 % of the previous residue at tt and
1.5 % at slow (scratch runs at tt and slow, schematic). The out-of-range pair, which still holds the previous
residue on its top plates, returned its bottom plates to the op-amp's outputs and reset its latch at the falling
edge of `clk`, about 1.3 ns before the MDAC's sampling instant. Its kick moved the outputs in reset by up to
2.8 mV, and 0.5 mV of it was still on the op-amp's gates when `phi1e` opened. With the pair's inputs on ideal
sources (diagnostic only) the memory was gone. The pair now returns to the residue and resets about 0.3 ns after
`oor_clk` rises, early in the reset (`spice/core.spice`).

The comparators' top-plate switches pull the input pins by about 16 mV in common mode, starting 1.26 ns after
the falling edge of `clk`. About 0.5 mV of the kick is differential and follows the input, and through the 50 ohm
sources it raised the full-scale residue by about 1.3 mV. `kick_mv` reads the kick at the midpoint of `phi1e`,
where it crosses zero, so it understates the kick at the MDAC's instant. A 1 pF capacitor across the input pins
(`spice/quillo.spice`) holds the difference and adds a 1.6 GHz pole with the 50 ohm sources. Scratch runs of
the function bench (schematic, with the earlier regular-Vt next-stage switch) gave these figures:

| Corner | Gross errors before | Gross errors after | Full-scale margin before | Full-scale margin after |
|---|---|---|---|---|
| tt | 1 | 0 | -1.360 mV | 0.444 mV |
| slow | 1 | 0 | -3.558 mV | 1.029 mV |
| fast | 0 | 0 | 1.453 mV | 0.852 mV |

With both changes `signoff sim signoff/quillo.toml function` (schematic, the bench fixture with the
low-Vt next-stage switch below) gives 0 gross errors at every corner, with full-scale margins of 0.42 mV at
tt, 0.97 mV at slow and 1.02 mV at fast.

## Delay line: short step, then too wide a spread

The first delay line gave a 10 ps step and 544 ps at code 0, because its detector and output buffers were
slow. A shorter mirror unit, a 4-unit detector and tapered buffers gave 16 ps. The mean step then spread
by 1.349 between slow and fast, and by 1.40 with a heavier detector load, because the detector's trip
offset grows with overdrive, which is largest at fast. Half the matched load gives 1.30, under the 1.35
at which the switched-capacitor bias would have replaced the resistor
(`benches/blocks/clock_gen_delay_steps.sp` at the three corners, schematic).

## Delay steps lost in timestep noise

With default tolerances the steps carried 1 to 3 ps of noise, against a 5 % (0.8 ps) evenness budget and
a slow-corner largest step only 1.5 ps under the 20 ps row. The delay benches run at `reltol=1e-4
trtol=1`. Absolute times near 6 us also came back from `meas` rounded to 1 ps, so the block bench
measures trigger-to-target differences and the whole-stage bench interpolates edges in Python.

## phi1e followed the supply

The replica path ahead of `phi1e` moved by -0.64 ps/mV with `vddd`: its trip level lay below the
starving bias, a single-transistor detector was soft, a 2 um cascode pushed the starving mirror into
triode, and a node precharged to `vddd` shared its charge. A comparator against a raised reference, a
10 um cascode above the switch and an input inverter of its own give +0.024 ps/mV
(`benches/blocks/clock_gen_supply.sp` at tt). The sampling edge itself still moves by -0.61 ps/mV.

## Late phi2 and phi1e

`phi2` fell 1.27 ns after `clk` rose, because it waited for a ramp capacitor to precharge; a three-input
NAND with the early enable brings it to 0.49 ns. The gated replica's precharge let `phi1e` rise 3.7 ns
after `clk`; an 8 um PMOS brings it to 2.0 ns.

## Sign-off run far beyond CI's time

A first whole `signoff run` was stopped after 30 minutes on eight cores. Each skew run had then used
about 20 CPU-minutes and was still in its search, and the 23 skew runs alone (three corners and 20
mismatch samples) came to some six core-hours. The whole stage simulates at about 10 s a clock period
in ngspice, so a ramp-method search of six comparators and both edges costs about 15 core-minutes even
with every comparator's ramps sharing one transient. The `skew` bench now runs outside CI as
`make skew` (`long/quillo_long.toml`), its two rows stay pending with that reason, and the delay rows
are judged on the clock generator and delay line with estimated comparator loads. The bench is back in
`signoff/quillo.toml` now that one triple of ramps serves all six comparators (held-sample skew from one
triple of ramps, below).

## Residue in the first conversions after the operating point

The output common mode was 0.48 V at the second conversion after the operating point and reached
0.878 V, within 10 mV of its final 0.888 V, only at the sixth (`function` at tt, schematic), because the
switched-capacitor common-mode feedback starts from arbitrary charge on its capacitors. Every
whole-stage bench now converts five settling samples before any that it judges.

## Slow settling of inner-segment residues at the slow corner (settling, attempt 1)

At slow the full-scale steps settle within 0.2 mV, but the ±55 mV inputs, 7.5 mV from the ±1/8 Vref
thresholds, and the 0.3 V input end 60 to 80 mV short at the residue with the normal amplify phase,
while the four-times-longer phase brings them within 1 mV (`settling` at slow, schematic: 14.9 mV
input-referred against the 1 mV row; 0.054 mV at tt and 0.028 mV at fast). The comparator's decision at
slow takes 1.01 ns at 1 mV, and a late decision near a threshold would apply the DAC level late in the
amplify phase, but the cause has not been traced yet.

## Slow settling at the slow corner (settling, attempt 2)

The op-amp's outputs were within 0.1 mV of their final values, but the residues near mid-scale that follow
a large one lagged by up to 68 mV on the next stage's capacitors (scratch runs at slow, schematic). The
bench's next-stage switch was a regular-Vt transmission gate (4/0.15 NMOS, 8/0.15 PMOS), and at ss, -40 C
and 1.71 V both of its devices are nearly off at mid-rail, which a working next stage would never allow.
The fixture now uses a low-Vt gate (4/0.15 NMOS, 16/0.35 PMOS), and `signoff sim` of `settling` at slow
gives 0.020 mV.

## Start-up bench outlasting its time limit at fast

`startup` at fast passed its 30-minute limit in a whole `signoff run`, and a scratch run of its first
500 ns needed 17 minutes: about 33 Newton iterations for each of 41,000 time points, with a median step
of 12.5 ps. A scratch run with `.option rshunt=1e12` converged at 3 iterations a point and took 17 s, so
nodes that only capacitors hold in the op-amp, MDAC and bootstrap of this bench were the cause. The
deck now puts 1 Tohm from every node to ground (at most 2 pA), clocks the op-amp's reset by `phi1e` as
the top cell does, and prints every 0.5 ns. `signoff sim` of `startup` at fast then took about
3 minutes, with 0 failures.

## Op-amp reset margin at crossed corners

`make crossed-corners` gave a reset-phase margin of 40.7° at ss, 1.71 V and -40 °C with low passives,
against 48.5° at the slow corner (`runs/crossed-corners.txt`, schematic). Low resistors lowered the zero
resistor of the compensation, and with it the phase lead at the reset loop's unity-gain frequency. The zero
resistor is now 915 ohm instead of 700 ohm (zero near 280 MHz), which gives 45.95° there and 58.3°, 54.1°
and 54.3° at tt, slow and fast (`runs/crossed-loop.txt` and `signoff sim` of `loop`, schematic). A
1.13 kohm resistor was tried and lowered the margin at `fast_cold` to 36.2°.

## Edge and sample timing limited by the time step

In the whole `signoff run` of commit 2394e68 the sub-ADC's sampling edges under the digital-supply ripple
moved by -52 to +97 ps from one edge to the next at fast, instead of following the 1.3 MHz ripple, and
under the analog-supply ripple the sine case's residues changed code between the runs with and without
ripple at slow (97.2 ps and 25.9 mVpp, schematic). Both benches let ngspice take steps up to their print
step (0.2 ns and 0.5 ns) through the sampling instants, so an edge or a held sample moved with the step
sequence, which differs between the two runs. Both now include `benches/breakpoints.inc`, the 50 ps
breakpoints of the delay bench, and `signoff sim` gives smooth edge shifts with a peak of 23.2, 33.6 and
13.9 ps at tt, slow and fast, and 2.07 and 0.67 mVpp for the analog ripple at tt and slow.

## Loop bench with a regular-Vt next-stage switch

The loop bench loaded the op-amp through its own copy of the next stage's switch, a regular-Vt NMOS, which
is nearly off at mid-rail at slow, as the whole-stage fixture's was. It is now low-Vt, and `signoff sim` of
`loop` gives 94.6° (differential), 103.0° (common mode) and 54.1° (reset) at slow, against 96.3°, 106.0°
and 54.1° with the weak switch (schematic).

## Whole-stage operating point took minutes

The whole stage's operating point fails its Newton iterations, gmin stepping and source stepping (ngspice
names a node of the delay line's decoder as singular), and ngspice then falls back to a transient of 10 us
at 100 ns steps. That fallback took 710 s of analysis at tt with the machine shared by eight runs
(scratch `op` of the stage at code 32, schematic), and every `tran` of a whole-stage deck paid it again.
The decks now start their control sections with `optran 0 0 0 10n 1u 0`, a 1 us transient at 10 ns steps,
which gave its operating point in 61 s. Its op-amp output common mode in reset is 0.722 V against 0.773 V
after the long fallback, and the three settling conversions of each bench take up the difference.

## Sampling edges that move between identical runs

With no disturbance at all, moving every breakpoint by half a step moved the sub-ADC's sampling edge by up
to 5.1 ps and `phi1e` by up to 7.7 ps (`vddd_ripple` at tt, commit 1766285, schematic), and the sine case's
input-referred residues by 1.35 mVpp (`vdda_ripple_floor` at tt, same commit). Finer windows did not help:
with a corner every 10 ps from 0.2 to 2.0 ns after each fall of `clk`, `phi1e` still fell 1481.6 to
1499.4 ps after the `clk` pin from one conversion to the next, in two groups about 14 ps apart (scratch runs
at tt, schematic). The edges also settle over the first three conversions after the operating point, so
`vddd_ripple` now judges conversions four to eight. The spread follows the clock path's own sensitivity
and not the time step alone, so it belongs to the clock generator's design. The floor rows stay pending
until it is found.

## Digital supply moved the sampling edge (digital_ripple at slow)

`digital_ripple` was 33.6 ps at slow. The starving current was (vddd - V_GS)/R, and the detector tripped
0.1 V below `bias_n`, so the ramp shortened as vddd rose, and the fixed gates added about -0.5 ps/mV at
code 0 at tt. The starving current is now vddd/2R, set by an amplifier that holds `nset` on a node at
vddd/2, and its ramp lengthens slightly with vddd, which offsets part of the gates' share. A first bias
amplifier with a PMOS pair and an NMOS mirror let `nset` follow vddd at 0.41 instead of 0.25, and is now
a low-Vt NMOS pair with a PMOS load. A replica cascode biased from a vddd-proportional reference moved
`phi1e` by -1.1 ps/mV, so the cascode stays on the fixed `vref`. `vddd_ripple` then gave 11.48 ps at slow
(commit 61ba856), 9.22 ps at tt (baa9d6d) and 4.13 ps at fast (8256b03), all schematic, with the
earlier bench. The `phi1e` path still moves by -0.43 ps/mV at slow on the block (scratch deck on
61ba856, schematic) against its 0.1 ps/mV budget.

## phi1e's spread over the codes

The delay bench first gave a 16.9 ps spread of `phi1e` over the codes, all of it from the first fall of
`clk` after the operating point, where `phi1e` is 17 ps late. The bench now leaves that period out and
gives 0.26 ps at tt (commit 2f99107, schematic). The 28 ps of the review's finding came from timing the
first fall without breakpoints, as the first skew bench did.

## Out-of-range bench without high events

With alignment moved to about code 32, the sine at codes 8 and 56 gave only two events, none high, and
`oor` failed for lack of them. It now runs at codes 0 and 63.

## Held-sample skew bench: lost breakpoints, an unsettled first conversion and a 9.6 ps floor

A PWL or pulse source changed with `alter` during a paused run sets its next breakpoint only when the run
lands on one of its corners, so altered ramps began inside 2 to 5 ns steps and the MDAC's ramp gain read
0.82 to 0.99. The ramps and code changes now happen at fixed times that a pulse source which is never
altered marks, and the window sources chain from its corner. The first conversion after the operating
point was 6.6 mV off and gave a gain error of 4.89 %, so one settling conversion now comes first. The
clock edges still moved by 35 to 68 ps between conversions with the same stimulus, and moving the
breakpoints by 3.7 ps moved the skew by up to 32.6 ps. With `chgtol=1e-16` the floor is 9.6 ps at 1.6
times the CPU time (scratch run at tt on commit 5bd4564 with that option, schematic), against the 2 ps
row. The rest of the edges' spread is not found, and the code picked at tt moved between 47 and 51 from
run to run on the circuit before the alignment change.

## Comparator bottom plates still moving when the latch fires

At tt the comparators' top-plate differential still moves by about 0.1 mV/ps when the latch clock
rises, because the taps are reached 80 to 120 ps before it against about 40 ps of bottom-plate settling,
so 2 to 6 % of the input-to-tap step is left (held-sample skew runs at tt, schematic). Each decision then
carries a few percent of the input at the bottom plates' release, about 1.3 ns after the sampling instant.
The circuit is not changed yet, and the skew bench keeps its ramps linear until after the latches so that
the effect acts as it would on the sine.

## Bootstrap devices beyond 1.8 V (switch_voltage)

The MDAC's sampling switches and the booster's M7 and M10 had grounded bulks under a gate at vin + vdda,
and M4's drain junction saw the same, 2.905 V at fast (`function` at fast on the design of commit
eb019ae, read from the new deck's device voltages, schematic). The bottom plate of the boost capacitor
also fell to -0.45 V while the gate charged. The switches now sit in p-wells of their own tied to their
input, M7 and M10 in a well on the capacitor's bottom plate and M4 in one on its source, each with an
estimated capacitance to the deep n-well, because the kit's well diode stops ngspice's transient with
"timestep too small". An added M2b, driven through two slow inverters, holds the bottom plate at ground
while the gate charges, and a series pair M5c and M5b holds the gate low during the hold phase, where the
comparators' 0.2 V common-mode kick reaches it through the switches' gate-bulk capacitance. A first try
that discharged the gate through an NMOS on `pgate` latched at slow, and M5b alone fought the boost. The
function bench runs with `method=gear`, because trapezoidal steps rang 0.13 V below ground on `phi1` and
made any peak reading meaningless. The wells lowered the overdrive to 0.889 of vdda at fast, so the boost
capacitor went from 1.2 to 1.5 pF (0.910 at fast, `mdac_track`, commit 0e738f9, schematic). The largest
terminal voltage is now 1.853 V at tt, 1.808 V at slow and 1.942 V at fast (`function`, commit 0e738f9,
schematic).

The full-scale residue margin fell with these changes, from 0.307 to 0.246 mV at tt and from 1.089 to
0.924 mV at slow (`function`, same deck before and after, schematic), and the residues moved in proportion
to the input, so the stage's gain came closer to four. The switches' lost body effect is the likely cause,
not confirmed. With the clock path's alignment change merged too, the margin at tt is 0.021 mV in the
signoff run of commit cfd09da (schematic), with no gross error. The cause is not found and it stands on the
pending list.

## Code 32 behind the MDAC's instant (alignment)

The held-sample pick of the whole stage at tt put comparator 2's instant at code 32 190.2 ps ahead of the
MDAC's, with a 15.96 ps step, so the aligned code was 44 (scratch run of `pick_code` with `reltol=1e-4
trtol=1`, tree of commit 3b9bf79, schematic). A scratch deck of the clock generator, the delay line at code
32, the six comparators and the MDAC with its bootstraps and op-amp, all on ideal ramps at the pins, split
the skew into three parts (same tree, schematic). Times are from the `clk` pin's fall, edges at half of vddd,
and the comparators' instants are read from the held sample at their latch clock, as the skew bench does.

| Part | tt | slow | fast |
|---|---|---|---|
| Comparator's instant less its `smp` edge | -169.0 ps | -619.6 ps | -103.6 ps |
| The same, read 1.2 ns after the latch clock | not read | -225.1 ps | -93.5 ps |
| MDAC's instant less `phi1e`'s fall | -36.0 ps | -27.8 ps | -41.5 ps |
| `smp` edge less `phi1e`'s fall at code 32 | -39.8 ps | +42.7 ps | -147.8 ps |
| Sum | -172.8 ps | -549.0 ps | -210.0 ps |

The sum at tt lies 17.4 ps from the whole stage's figure. With ideal ramps the pins carry no lag, while in the
stage the 50 ohm sources feed the six comparators' sampling capacitors until their switches open, which
is about 50 ohm times 0.34 pF, 17 ps, more lag at the comparators' instant than at the MDAC's. The real
comparator loads also delay `smp` by 43 ps and `phi1e` by 15 ps against the estimated loads of the block
benches.

The fixed load of the delay line (`MCBASE`) is now 20 units instead of 10, which moves every sampling edge by
about 201 ps at tt (`benches/blocks/clock_gen_timing.sp` at tt, schematic). The replica's alignment units
were left alone, because fewer of them would shorten the ramp that offsets the supply sensitivity of the
gates ahead of `phi1e`.

The same pick on the new circuit gives a skew of +37.1 ps at code 32 with a 15.94 ps step, so the aligned code
is 30 at tt (scratch run as above, on this change, schematic). The sampling edge moved by 201 ps and
comparator 2's instant by 224.5 ps, while the MDAC's moved by -2.9 ps. The comparators now sample after the
MDAC, so at their instant the MDAC's capacitors no longer load the pins and their lag is shorter. From the
parts above, with the fixed load's 18.6 to 21 ps a unit scaled by the step, the aligned code is estimated at 35
at fast and 53 at slow. The code at slow fails for the reason in the next section.

`signoff sim signoff/quillo.toml delay` on commit e7ebf22 (schematic, estimated loads) gives these figures:

| Figure | tt | slow | fast |
|---|---|---|---|
| Smallest and largest step | 15.75, 16.11 ps | 16.41, 16.91 ps | 14.62, 14.82 ps |
| Range, codes 0 to 63 | 1004.1 ps | 1048.8 ps | 926.9 ps |
| Delay at code 32 | 1736.4 ps | 1921.5 ps | 1553.6 ps |
| `phi1e` after `clk` | 1603.6 ps | 1693.8 ps | 1544.8 ps |
| `phi1e` spread over the codes | 0.246 ps | 0.335 ps | 0.213 ps |
| Tap margin | 303.0 ps | 419.1 ps | 243.0 ps |

The code-32 delay grew by 201, 207 and 184 ps at tt, slow and fast. `benches/blocks/clock_gen_supply.sp` at slow
on this change gives -0.428 ps/mV for `phi1e` and -0.375 ps/mV for `smp0` at code 63 (schematic).

## Comparator deciding on unsettled bottom plates at slow (aligned code)

At slow the comparators' effective instant lies 620 ps ahead of their `smp` edge, against 225 ps for
the sample that their top plates hold once the bottom plates have settled on the taps (the table above).
`sub_tap` rises 3.14 ns after `clk` at slow, the bottom plates then settle on the taps with a time constant of
about 115 ps, and the latch clock rises at 3.67 ns, when about 10 % of the step from the input to the tap is
still left. A decision then weighs the input at the bottom plates' release, some 1.9 ns after the sample, and
on a ramp that looks like an instant 395 ps earlier. At fast the two readings differ by 10 ps, and at tt the settled
one was not taken. Alignment moves by about 22 codes from tt to slow, and no fixed delay ahead of
`phi1e` or in the delay line can hold the aligned code within 16 to 47 at both. With the new fixed load the
aligned code is estimated at 53 at slow, from the parts above. The latch must fire later after the bottom plates'
move at slow, or the tap switches must settle faster. `phi2` rises 5.44 ns after `clk` at slow, which leaves
room for a later latch there, but only 0.33 ns separates the latch clock from `phi2` at fast, so the added delay must
follow the slow corner alone. The comparator is not changed yet.

## Bottom plates settled on the taps before the latch (aligned code)

The tap switch was a 4/0.15 low-Vt NMOS beside a 12/0.35 low-Vt PMOS in a well on `vddd`. At slow its NMOS is
nearly off from mid-rail up, with its body at ground, and its PMOS carries the upper taps against its own body
effect, so the switch measured 650 ohm at t3, 1540 ohm at 0.9 V and 970 ohm at t13 (scratch DC run at slow,
schematic). A scratch deck of one comparator, whose bottom plates move from inputs at 0.65, 0.9 and 1.15 V to
the taps t3 and t13 or t7 and t9 with the latch held off, left up to 5.6 % of the input-to-tap step on a
bottom plate 300 ps after `tap_on` and 1.6 % after 450 ps at slow (schematic). With a 12/0.15 NMOS and a
24/0.35 PMOS the same deck gives 1.3 % and 0.39 %. A 36/0.35 PMOS and a stronger gate for `tap_onb` gained
nothing more, because the PMOS's own channel charge loads the bottom plate as much as its width helps.

The latch clock then still followed `tap_on` through the comparator's own two gate delays, about 0.22 ns at
slow, because `sub_lat` came earlier at every corner. The ramp capacitor behind `sub_lat` (`MCSL`) is now
1.8/1.8 instead of 0.6/0.6. The ramp runs from the starving current of `tbias`, which falls at slow, so it
holds the latch until the bottom plates have settled there and ends at fast about when the comparator's own
gate would release it. `sub_lat` now follows `sub_tap` by 0.53 ns at tt, 0.74 ns at slow (0.26 ns before) and
0.41 ns at fast (0.16 ns before), and `phi2` still rises 0.26 ns after the latch clocks at fast
(`benches/blocks/clock_gen_timing.sp` and the pick below, schematic). The held-sample pick of the whole stage puts the latch clocks 3.93 ns after the fall
of `clk` at slow, beyond the 3.85 ns up to which its ramps stayed linear, so every ramp of the held-sample
benches now runs to 4.5 ns after the fall. The delay line's fixed load went from 20 to 17
units to bring code 32 back onto the MDAC at tt.

The same pick on this change (scratch runs of `pick_code` with the paced time step, schematic) gives:

| Corner | Skew at code 32 | Step | Aligned code | Latch clocks after the fall of `clk` |
|---|---|---|---|---|
| tt | +20.84 ps | 15.950 ps | 31 | 3.25 ns |
| slow | -3.61 ps | 16.651 ps | 32 | 3.93 ns |
| fast | -67.59 ps | 14.717 ps | 37 | 2.85 ns |

`signoff sim signoff/quillo.toml delay` on commit 17a86ee (schematic, estimated comparator loads) meets every
delay row at the three corners:

| Figure | tt | slow | fast |
|---|---|---|---|
| Smallest and largest step | 15.725, 16.371 ps | 15.952, 17.437 ps | 14.249, 14.980 ps |
| Range, codes 0 to 63 | 1004.6 ps | 1049.8 ps | 927.0 ps |
| Delay at code 32 | 1676.9 ps | 1858.8 ps | 1498.6 ps |
| `phi1e` after `clk` | 1603.9 ps | 1694.1 ps | 1545.0 ps |
| `phi1e` spread over the codes | 0.353 ps | 0.550 ps | 0.382 ps |
| Tap margin | 305.3 ps | 419.4 ps | 244.1 ps |
| Floor of the steps | 0.075 ps | 0.144 ps | 0.051 ps |
| Floor of the `phi1e` spread | 0.055 ps | 0.018 ps | 0.008 ps |

`benches/blocks/comparator_threshold.sp` (schematic, no mismatch) gives these figures before (tree of commit f184c8b)
and after the change (commit 17a86ee). At slow the deck after the change ran from a scratch copy that starts its
control section with `optran 0 0 0 10n 1u 0`, because the operating point of one bisection step fell back to a
transient one that had not ended after 15 CPU-minutes. Fast was not run before the change.

| Figure | tt before | tt after | slow before | slow after | fast after |
|---|---|---|---|---|---|
| Offset at t3 and t13 | -0.23 mV | +2.75 mV | -3.65 mV | +0.24 mV | +2.75 mV |
| Offset at t7 and t9 | -0.10 mV | +0.61 mV | +0.78 mV | -1.62 mV | +0.55 mV |
| Decision at 1 mV | 806.1 ps | 839.1 ps | 1011.6 ps | 1052.8 ps | 764.6 ps |
| Differential kick at the pins | 21.87 mV | 21.80 mV | 20.35 mV | 19.27 mV | 18.72 mV |
| Kick at the sampling instant | 0.170 mV | 0.170 mV | 0.153 mV | 0.132 mV | 0.080 mV |

The outer pair's offset at tt and fast grew, most likely because the 8 fF capacitors from the latch clock were
sized against the kick that ran through the old tap switch's unequal resistance at t3 and t13 (not confirmed). The decision at slow is 41 ps later
because the larger switch gates delay `tap_on`, which the deck's latch edge, only 0.2 ns after its tap edge,
waits for. In the stage `sub_lat` now comes later than that gate at slow. The comparator's offset under
mismatch has not been run on either circuit.

Comparator 2's instant less the midpoint of its `smp` edge at code 32 is -330 ps at tt, -470 ps at slow and
-279 ps at fast in these runs. Its corners now spread by 140 ps from tt to slow, against 451 ps in the split
above, and most of the rest is the front end's own time constant, in the next section.

## Comparator front end slower than its budget at slow (comparator_front_end_tau)

The front end's time constant, from a 10 mV step at the input pin to the voltage across the sampling
capacitor while the comparator tracks, is 48.6 ps at tt, 108.6 ps at slow and 37.3 ps at fast, with a
spread over the input range of 6.0, 29.4 and 3.7 ps (`signoff sim` of `comparator_frontend` from a scratch
configuration on the tree of commit f184c8b, schematic), against 40 ps and 20 ps. The slow corner is set by two
switches that are nearly off at mid-rail at 1.71 V and -40 °C (scratch DC runs, schematic):

- The top-plate switch, a 20/0.15 low-Vt NMOS at `vcm` (0.9 V) with its body at ground, is 743 ohm at slow
  against 154 ohm at tt and 102 ohm at fast. With its body on its source it would be 207 ohm.
- The input switch is 387 ohm at 0.9 V at slow, most of it through the 34/0.35 low-Vt PMOS, whose own
  channel charge loads the bottom plate about as much as the sampling capacitor does. The NMOS beside it has
  its body at ground and helps only below mid-rail.

Sizing alone did not reach the budget at slow (scratch runs of the same bench at slow, schematic, each with
the tap switch of the previous section unless marked):

| Change | Time constant, worst | Spread |
|---|---|---|
| None (old tap switch) | 108.6 ps | 29.4 ps |
| Top switch 40/0.15 (old tap switch) | 87.5 ps | 29.8 ps |
| Input switch 12/0.15 and 68/0.35 (old tap switch) | 100.4 ps | 28.7 ps |
| None | 113.6 ps | 30.4 ps |
| Top switch 60/0.15, input NMOS 12/0.15 | 80.8 ps | 40.1 ps |
| Top switch 100/0.15, input NMOS 16/0.15 | 71.4 ps | 40.5 ps |
| Top switch 120/0.15, input NMOS 12/0.15 and PMOS 24/0.35 (old tap switch) | 73.2 ps | 44.1 ps |
| Top switch 120/0.15, input NMOS 12/0.15, sampling capacitors about 45 fF (old tap switch) | 58.0 ps | 33.3 ps |
| Top switch 120/0.15, input NMOS 12/0.15, both NMOS bodies on their sources in wells of their own (old tap switch) | 45.3 ps | 23.0 ps |

Wider NMOS devices speed up the low end of the input range and leave mid-rail to the PMOS, so the spread
grows. Only the isolated wells came near 40 ps, and they change the drawn comparator, add a deep n-well
and load `smp` with a sixfold top switch, so none of these changes is kept. The new tap switch adds 2 to
5 ps through its larger PMOS, so the bench gives 51.5 ps at tt, 113.6 ps at slow and 39.7 ps at fast, with
spreads of 6.4, 30.4 and 4.0 ps, on commit 17a86ee (schematic). The row stays pending.

## Breakpoint windows that moved the edges they were meant to time

The edge spread of the entry above was the time step after all. ngspice restarts its integration at first
order at every breakpoint, so a window of breakpoints 50 ps apart integrated the clock path's edges mostly
with backward Euler, and where each breakpoint fell against an edge set the edge's error. On the
`clock_gen` and `delay_line` block at code 32 with the whole stage's tolerances (scratch runs at tt on the
tree of commit 3b9bf79, schematic), moving those breakpoints by 25 ps moved `smp0` by 3.2 ps and `phi1e`
by up to 1.3 ps, and both wandered by 2.5 to 3.4 ps from one identical period to the next. With no window at
all the edges wandered by over 100 ps. Tightening `reltol` to 1e-4 with `trtol=1` brought the spread to
0.13 ps but cost about five times the steps of the whole stage.

The decks now force the step with `benches/pace.inc`: a 10 GHz tone on a 100 pF capacitor of its own, under
a smooth window from the fall of `clk` to the last timed edge, so that the truncation error of that
capacitor keeps the step near 3.5 ps there without a single breakpoint. With `trtol=1`, and `chgtol` raised
to 1e-13 C so that the small nodes take long steps outside the window, moving the tone by half its period
moved `smp0` by at most 0.11 ps and `phi1e` by 0.05 ps on the same block. A faster tone at the default
`trtol` gave single edges 10 ps off, so the tolerance stays. On the whole stage the floors fell from 4.58 ps
to 0.073 ps (`vddd_ripple`, `digital_ripple_floor`) and from 1.55 to 0.013 mVpp (`vdda_ripple_floor`,
`analog_ripple_floor`), both `signoff sim` at tt on the tree of commit 92b1cbb, schematic, at about twice
the CPU time of a tran. `phi1e` still drifts by 1.8 ps over the first eight conversions after the operating
point in both runs alike, which is the clock path's bias settling and not the step.

A first version of the window gave no steps at all after the first period: in a B source's expression
ngspice pastes a braced sum such as `{clk_high+clk_low}` without its parentheses, so `time/{a+b}` became
`time/a+b`. The window's period and centre are now parameters of their own. The delay bench with the tone,
`reltol=1e-4` and `trtol=1` stopped with "timestep too small" at the first fall of `clk`, so it keeps the
default `reltol`.

## Extracted comparator: offset beyond 30 mV and slow regeneration

The first drawn comparator (one row of n-channel devices, one of p-channel devices, every net on its own
track out to a column at the cell's edge) decided against its input at every step of a +-30 mV
bisection, and its latch took some 2 ns to resolve 40 mV instead of 0.4 ns (benches/comparator_decision.sp
and scratch transients at tt, extracted layout, commit 6859814). The long tracks coupled 25 to 36 fF
between neighbouring nets, among them `outp` and `outn`, `tp` and `tn`, and `latclk` and `outn`. Columns
were then placed near their terminals and the two halves of the comparator mirrored, which brought the
latch back to about 0.5 ns, but the offset stayed beyond the bisection's range at all three corners (signoff run of
`signoff/core.toml` on commit fb1c948, extracted layout). The common-centroid groups put `tp` and `tn` on different tracks with
different neighbours, and `tp` couples 5.2 fF to `latclk` and 4.0 fF to `tap_on` against 1.4 and 1.0 fF
for `tn`.

The comparator's wiring is now the mirror image of itself with every partner swapped, not only its
devices. A common-centroid group in one row cannot map `tp` onto `tn` under the mirror, so the input pair
and the sampling capacitors are common-centroid as quads over two rows (`INP INP | INN INN` below,
`INN INN | INP INP` above), and the top-plate switches simply mirror. A net without a partner has a column
on each side of the axis and spans its own mirror image in every mirrored channel, so every track and
column has its image. A pair whose spans meet in a channel (`tp` and `tn`, `bp` and `bn`, `xp` and `xn`)
takes two tracks of its own at the top of that channel between grounded shields, and the lower net's stubs
run on to the upper track, so that both nets cross the same wires. The logic row, which has no mirror, is
drawn last, above every top-plate track. In the extraction `tp` and `tn` carry 70.7 fF of wiring each, and
no coupling to any other net differs between them by more than 0.07 fF (`signoff extract signoff/core.toml
comparator` on commit 184c85a). The offsets that `benches/comparator_decision.sp` then finds are in the
next entry.

## Decision deck without a change of output (comparator_decision)

Once its bisection found a threshold, `benches/comparator_decision.sp` still gave no decision time. Each of its
two runs held the input 1 mV past the threshold in both conversions, so `q` kept the first conversion's value
through the second, and the `td` of each measure applied only to its target, so the trigger was the first
conversion's latch edge. The first conversion of each run now decides 10 mV the other way (the input steps at
6 ns, while the comparator tracks), and both trigger and target wait for 11 ns.

## Extracted comparator: decision in 3 ns (comparator_decision)

With the mirrored wiring the extracted comparator finds its threshold within a few millivolts at every
corner, but it decides slowly (`signoff run signoff/core.toml` on commit 184c85a, extracted layout):

| Corner | Offset | Rising decision | Falling decision |
|---|---|---|---|
| tt | -0.79 mV | 2896 ps | 3074 ps |
| slow | -1.67 mV | none | 3934 ps |
| fast | -1.32 mV | 2520 ps | 2656 ps |

At slow the rising decision has not resolved when `lat` falls 3.1 ns after it rose, so the latch is reset
and `q` keeps the first conversion's value. The schematic decides in 839 ps at tt and 1052.8 ps at slow
(entry on the bottom plates settled on the taps). Two delays add up. The latch clock waits for `tap_on_d2`,
and `tap_on` and `latclk` carry 78 fF of wiring each, so `latclk` rises 0.95 ns after `lat` instead of
0.25 ns (scratch transient of the same deck at tt on commit 531679e, extracted layout and schematic). The
latch then needs about 1.9 ns instead of about 0.57 ns, because `outp` and `xp` carry 37.5 and 38.8 fF of
wiring, 7.4 fF of it between `outp` and `outn`, beside some 25 fF of their own devices (`signoff extract`
on commit 184c85a). Moving the latch's devices beside the input pair at the axis took `outp` from 44.3 to
37.5 fF, and giving the latch's nets the lowest tracks of each channel changed nothing. A faster latch needs
its eight devices drawn as one group with short wires of its own, which the channel router does not give,
and the schematic itself misses the row at slow. The row stays pending.

## Sampling tree: no edge within 4 ns of the clock (smp_spread)

`benches/core_tree.sp` saw no falling sampling edge within 4 ns of the first fall of `clk`, which looked like
a clock generator that needs a period to start. The first period is sound: from the operating point the
schematic core gives `smp0` 1.72 ns and `phi1e` 1.66 ns after the fall (scratch copy of the deck with a 20 ps
step at tt on commit 531679e, schematic). The extracted clock path is slow instead. In the same deck on the
extracted core `dl_out` follows `dl_in` by 3.97 ns against 1.43 ns in the schematic, `phi1e` falls 3.78 ns
after `clk` and `smp0` 4.80 ns after it (extracted layout, same commit). The deck now runs to 14 ns from
the same operating point, with the pacing tone of `benches/pace.inc` from 2.5 to 7.5 ns after the fall and
a 0.2 ns step outside it, at about 4.7 CPU-minutes a corner. Moving the tone by half its period moved no
edge by as much as 0.1 ps (scratch run at tt on commit 184c85a, extracted layout). The wiring of the delay
line and the clock generator, which puts the sampling edges near 4.9 ns after the fall against the plan's
0.85 to 1.85 ns, is not addressed here.

## Sampling edges 70 ps apart (smp_spread)

Once the deck reached them, the six edges spread by 69.7 ps at tt (`signoff sim` of this deck at tt with the
layout of commit 531679e, extracted). Each branch was a plain track of the bus channel beside whatever the packing
put there: `smp0` carried 38.6 fF to `sub_tap` and 8.7 fF to `trunk`, which rises while it falls, and `smp5`
15.3 fF to `smpm`, which falls with it. Equal lengths on tracks of their own above the bus, between grounded
shields, left 62.2 ps (scratch run at tt, extracted layout), because inside the clock generator `smp0` and
`smp1` ran on neighbouring columns (6.8 fF) and the branches had different tracks and neighbours there. The
branches now run the same way in every channel of the clock generator, each as long as the longest there,
and their columns keep three pitches from every other column with a grounded column on either side. Each
branch then carries 211.6 to 213.0 fF, with the same couplings inside its comparator (`signoff extract` on
commit 184c85a), and the edges spread by 1.76 ps at tt, 1.88 ps at slow and 1.60 ps at fast
(`signoff run signoff/core.toml` on commit 184c85a, extracted layout).

## Poly resistors without their implant in the second GDS

The first extraction of `core` found every `res_high_po` as `res_generic_po`, although `delay_line` and
`clock_gen` matched alone. Magic writes the resistors' implant layer (86/20) only into the first GDS
that a session writes. `make layout` therefore runs Magic once for each cell, and the script writes only
the cell named in `LAYOUT_CELL`.

## Convert's code pick at the default tolerances

With the pacing tone but the default `trtol` and `chgtol`, set by an `option` command after the deck's own,
the two DC conversions of `convert`'s code pick gave a gain error of 11.1 % at tt (`signoff sim convert` on
the tree of commit 92b1cbb, schematic), where the same pick with the deck's tolerances gives about 1 %. The
cause is not found. Every whole-stage command now keeps the tolerances of `benches/pace.inc`.

## Drawn delay line behind its schematic (LVS)

The drawn core was started from the delay line with a fixed load of 10 units, and the schematic doubled it
to 20 while the layout was drawn, so LVS of `delay_line` and `core` found `XMCBASE` at W=4.2 against
W=8.4 (`signoff/core.toml` in a `.ci/run` on a fresh clone of commit 7fabeab, stopped after its drawn
checks). The layout's table now draws 20 fingers, and `signoff run signoff/core.toml --only drc,lvs`
passes all four cells. Since commit ff14e70 `layout/core.tcl` reads every device's model, size and nets from
`build/netlist`, and only the unit counts are its own. The extracted netlists of the four cells were the same,
byte for byte, before and after that change.

## Out-of-range comparator missed an event at slow (oor_events)

In the `.ci/run` of commit 786f1b4 on a fresh clone, `oor` at slow found one conversion at code 0 whose
residue was 0.3348 V, 22 mV beyond +5/8 Vref with `d[5] = 0`, and `oor_hi` did not report it (schematic).
The row had been met at every corner before the delay line's fixed load doubled, which moved the
sub-ADC's instants at code 0 and so the residues that the bench produces. The likely cause is the one of
the entry on unsettled bottom plates: at slow about 10 % of the input-to-tap step is still on the
comparator's bottom plates when its latch fires, which for the out-of-range pair is some 30 mV on a
residue near full scale. With the wider tap switches and the later latch that settle the bottom plates,
`oor` at slow gives 4 high and 4 low events and no mismatch (`signoff sim` on commit c1f0d69, schematic).

## Sine floor of the analog-ripple bench at slow (analog_ripple_floor)

In the `.ci/run` that landed commit 7a0caf8, `vdda_ripple_floor` at slow read 0.0603 mVpp against its
0.05 mVpp row (schematic), after the comparators' tap switches were widened. Moving the pacing window's
centre and width out to 1.4 ns and 1.6 ns made it 0.0764, and a 20 GHz tone 0.0563, so the sampling
instants were not the cause. With `reltol` lowered from 1e-3 to 5e-4 the same run gave 0.0085 mVpp,
and with 2e-4 0.0033 mVpp (`signoff sim signoff/quillo.toml vdda_ripple_floor --corner slow` on copies of
that tree, schematic).

On the reordered bench, whose sine comes right after the settling conversions, slow gave 0.0227 mVpp at
5e-4 and 0.0018 mVpp at 2e-4. With `chgtol` back at its default of 1e-14 it gave 0.0219 mVpp at 1e-3 and
0.0057 mVpp at 5e-4, more slowly than at 2e-4. `analog_ripple` at slow read 0.172 mVpp at 5e-4 and
0.107 mVpp at 2e-4, so at 5e-4 the figure itself was off by more than its floor showed. Both
`vdda_ripple` decks now set `reltol=2e-4`. A `vdda_ripple` run at tt then took 1473 CPU-seconds, against
908 for the former bench, with 15 more conversions, at the default tolerance (runs on copies of the
tree, schematic, eight runs sharing the machine).

## Held-sample skew from one triple of ramps (skew)

The skew bench now fires three ramps through zero, which every comparator sees cross its own threshold at
a delay of its own, and paces only the timed conversions. Three faults were found on the way, in scratch
runs at tt on the trees of commits a523817 and 7606b79 (schematic), against the per-comparator bench on
commit 7a0caf8, which gave -1.11 to -2.26 ps at code 31 with a floor of 0.372 ps in 28.44 CPU-minutes.

With pacing only up to the last sampling edge, the floor was 8.8 ps and the six skews fell from +4.4 to
-8.9 ps in the comparators' order. The held sample is read as the latch clock rises, where the top
plates still move by about 0.15 mV/ps as the latch starts, and with the 20 to 30 ps steps outside the
window the latch clock's crossing moved by 15 ps from one conversion to the next and the held samples by
1 to 2 mV. A second window from 0.45 ns before to 0.1 ns after the latch clock brought the floor to
0.28 ps and the skews to -0.95 to -2.65 ps.

A window around the sampling edges alone, from 1.2 ns after the fall of `clk`, left the clock path's
first 1.2 ns in long steps. It moved `phi1e` by 9 ps and the skews by 13 ps, while its own floor was
only 0.5 ps, because the long steps are the same in both passes. The first window therefore starts
just before the fall of `clk`.

The two DC conversions that give the gain error read 1.80 % without pacing and 0.19 % with the edge
window, against 0.40 % in the per-comparator bench. They are now paced from the fall of `clk` to the
MDAC's edge.

## Code pick one code off at fast (skew)

At fast the pick chose code 37 from a skew of -67.99 ps at code 32 and a 14.49 ps step, while the skews at
code 37 gave an aligned code of 36 (`signoff sim skew --corner fast` on commit e76b05f, schematic). The
code-32 triple is centred on the first guess of the comparators' instants, 300 ps ahead of their switches'
edges, and the MDAC's instant read from an uncentred triple came 3.4 to 6.9 ps earlier than from a triple
centred on it at tt and slow, although the same conversions' comparators agreed within 2 ps. The cause is
not found. The skews are taken from the trim code's triple, which is centred on the predicted instants, so
only the code moves.

## Clock timing far off in a mismatch sample (skew_after_trim_mismatch)

In the first mismatch sample of `signoff sim signoff/quillo.toml skew --corner tt --samples 2` (tree of
commit e76b05f, schematic, mismatch only), `phi1e` fell 1891 ps after the `clk` pin against 1618 ps without
mismatch, the sampling edge at code 32 came at 1349 ps against 1690 ps, and the delay line's range over
codes 0 to 63 was 680 ps against 1002 ps (step 10.8 ps). The gain error read -1.37 % against 0.43 %. The
skew at code 32 was -595 ps, the pick went to code 63, and the skew there was -251.6 ps, beyond the 40 ps
of `skew_after_trim_mismatch`. The cause is not found yet. The delay line's starving current and the
`phi1e` replica moved in opposite directions, which points at their bias under mismatch rather than at
the bench. In the second sample `phi1e` fell at 1530 ps, and the DC conversions of the pick gave residues of
+118, -106 and +269 mV for inputs of 0, -40 and +40 mV, a gain error of -17.2 %, which the bench refuses as
implausible. Neither sample is usable until the stage's behaviour under mismatch is understood.

In the `.ci/run` of commit c3911c8 on a fresh clone, all 20 samples ran (schematic). Ten stopped in the
code pick on gain errors from -61 % to +30 %. In sample 5 the three DC conversions gave residues of +3,
-334 and +182 mV for 0, -40 and +40 mV, all at D = 0, with `phi1e` at 1846 to 1849 ps and the sampling
edges at 1145 to 2085 ps over codes 0, 63 and 32. The other ten gave worst skews from 8.89 to 251.63 ps,
six of them beyond 40 ps, at aligned codes from 6 to 63. Against 4 vin the residue errors of sample 5
are +3, -174 and +22 mV, which no single offset or gain explains, so the MDAC, the op-amp's stored offset
and the decoder under mismatch are the next things to look at.

## One triple misses the comparators' level dependence at slow (skew)

At slow the ramps through each comparator's own threshold gave skews of 17.34, -0.35, -12.85, -15.03,
-3.28 and 9.78 ps at code 32, while one triple through zero gave -5.66 to -14.28 ps (scratch run with both
methods and the same pacing windows on the tree of commit e76b05f, schematic). The comparators are the same
circuit, so the spread of the first set comes from the input level at which each samples, through its
front end's time constant over the input range. The shared triple holds every comparator near zero input
and reads its worst skew 3 ps low at slow, while at tt and fast the two agree within 1.0 ps. The bench keeps the shared triple for now,
and its figures at slow and in mismatch samples are not trusted until each comparator is measured at its
own threshold.

## Residue errors in the first conversions under mismatch (skew, tt sample 5)

Half of skew's mismatch samples stopped in the code pick on implausible gain errors from its DC conversions,
which are the second and third after the operating point. A scratch deck of the whole stage on
`benches/stage.inc` reproduces it at code 32 with DC inputs of 0, -40, +40 and 0 mV in four conversions from
the operating point. The residues below are read 0.5 ns before each rising edge of `clk` (tt, seed 5 with
mismatch and the same deck without, schematic).

| Conversion | Input | Ideal | Sample 5, commit fcd41a8 | No mismatch, fcd41a8 | Sample 5, commit 45f9c96 | No mismatch, 45f9c96 |
|---|---|---|---|---|---|---|
| 0 | 0 mV | 0 mV | +36.8 mV | 0.0 mV | +16.5 mV | 0.0 mV |
| 1 | -40 mV | -160 mV | -69.6 mV | -159.5 mV | -158.4 mV | -159.6 mV |
| 2 | +40 mV | +160 mV | +151.3 mV | +159.3 mV | +161.1 mV | +159.7 mV |
| 3 | 0 mV | 0 mV | +1.35 mV | +0.01 mV | +1.40 mV | +0.01 mV |
| Gain from 1 and 2 | | 4 | 2.761 | 3.984 | 3.993 | 3.991 |

The switched-capacitor common-mode feedback has no DC path at `cmfb`, so the operating point leaves that
node where the solver puts it, 1.00 V in sample 5 and 1.11 V without mismatch, against about 0.60 V
(`pbias`) in operation. M8 is then nearly off, the loads carry about half of the second stage's current, and
the output common mode falls until the output-low detector trips at about 0.6 V. The detector turns M6
off and the outputs rise, it releases, and the common mode falls again, because the refresh capacitors need
about three periods to bring `cmfb` down. Node `low` toggles between 0.04 and 1.4 V every 10 to 20 ns, in
reset and in amplify alike. In the first three amplify phases of sample 5 it reaches 1.38, 1.41 and 0.95 V,
and the output common mode ends them at 0.70, 0.57 and 0.60 V, against 0.84 V once settled.

While `low` is high, Msgp and Msgn (2/0.15) tied the op-amp's gates to `vcm`. In `phi2` those gates float
and hold the residue. Without mismatch the two pulls are equal and only move the common mode, so the nominal
deck converts correctly although its detector fires as well (`low` up to 1.16 V). In a mismatch sample the
small devices pull unequally, and the difference is integrated on the gates, so the residue rings with the
detector and drifts.

Msgp and Msgn now tie `cmfb` to `pbias` instead, with L = 0.5 um to keep their leakage off that floating
node at fast. When the detector fires, M8 is set to its working point and the common-mode feedback restarts
from there, and the gates are never touched. Msxp and Msxn still turn M6 off, which the latched state at
ground needs. With this change `low` stays below 0.07 V from conversion 1 on, and the output common mode
ends the amplify phases at 0.83, 0.87 and 0.89 V in sample 5. Conversion 0 of sample 5 still carries
+16.5 mV, because the operating point itself has the detector half on (`low` at 0.83 V, output common mode
0.62 V). The first reset clears it, and skew converts that sample only to settle.

Seeds 1 to 4 on the same deck at tt behave alike (schematic, commits fcd41a8 and 45f9c96). The gain is
taken from conversions 1 and 2, and `low` is its peak in those two amplify phases.

| Seed | Gain, fcd41a8 | Peak of `low`, fcd41a8 | Gain, 45f9c96 | Peak of `low`, 45f9c96 | Conversion 0, 45f9c96 |
|---|---|---|---|---|---|
| 1 | 3.719 | 0.98 V | 3.986 | 0.07 V | -4.98 mV |
| 2 | 2.912 | 1.33 V | 3.986 | 0.06 V | +55.29 mV |
| 3 | 3.747 | 1.31 V | 3.994 | 0.10 V | +7.99 mV |
| 4 | 4.124 | 1.19 V | 3.992 | 0.06 V | -17.94 mV |
| 5 | 2.761 | 1.41 V | 3.993 | 0.05 V | +16.50 mV |

The op-amp's block and loop benches barely move (schematic). Each cell of the table gives the figure before
and after the change. `opamp_settling` ran from its deck with a corner header for each corner on commits
fcd41a8 and 45f9c96. `startup` ran with `signoff sim` on 45f9c96, and its earlier figures come from the run
of commit c3911c8, whose op-amp, bias, MDAC and benches are those of fcd41a8.

| Figure | tt | slow | fast |
|---|---|---|---|
| `opamp_settling` settling time | 25.01 to 25.08 ns | 37.60 to 37.59 ns | 18.55 to 18.92 ns |
| `opamp_settling` gain error | 0.188 to 0.181 % | 0.221 to 0.220 % | 0.138 to 0.114 % |
| `opamp_settling` output common mode | 0.889 to 0.900 V | 0.886 to 0.893 V | 0.905 to 0.957 V |
| `startup` output common mode, 0 failures | 0.908 V to 0.908 V | 0.904 V to 0.904 V | 0.906 V to 0.906 V |

At fast the op-amp's output common mode now starts high in the block bench (1.53 V at 150 ns), and it
is still at 0.956 V when the bench reads it at 550 ns. A 2 us run of the same deck settles it to 0.9053 V by
1.55 us, as before the change, so the fast column is read during that approach. `signoff sim` of `loop` at tt
gives 91.77° (differential), 103.41° (common mode) and 57.94° (reset) with a DC gain of 71.44 dB, against
91.77°, 103.44° and 58.27° in the run of commit c3911c8.

The skew bench itself, `function`, `convert` and `settling` were not run on this change, and no mismatch
sample was checked at slow or fast.
## Sine case read on its own run (analog_ripple)

To spare the run without ripple, the sine was locked so that every conversion sampled its rising zero
crossing, and the sine case was read as the spread of its own input-referred residues, as the DC cases
are. With no ripple at all, the locked conversions 1 to 12 drifted from -0.80 to +0.10 mV input-referred,
0.68 mVpp over conversions 3 to 8 (scratch deck at tt, 1 us operating-point transient, `reltol=2e-4`,
tree of commit fcd41a8, schematic). The clock path is still settling some 5 ps/us after its operating
point, and at the sine's slope of 0.148 V/ns that drift alone is three times the 0.2 mVpp limit. The run
without ripple stays. Against it the same locked conversions read 0.042 mVpp with 20 mVpp of ripple at
tt (same deck).

## Convert's sine at the default tolerances (residue_after_trim)

To save CPU time the hundred sine conversions of `convert` were moved into a transient of their own at the
default `trtol=7` and `chgtol=1e-14`, after the code pick's transient at the pacing include's `trtol=1`. At tt
the residue peak then read 0.49745 V against 0.49522 V in the pick's own transient, at the same phase of
the sine and the same code 31 (`signoff sim signoff/quillo.toml convert --corner tt` on the trees of commits
fcd41a8 and 85fe367, schematic). Repeating the peak's conversion after the hundred changed it by only
0.44 mV, so the repeat bounds the time points' scatter but not a bias that both conversions share. The sine
stays in the pick's transient at `trtol=1`, where its repeat gave 0.114 mV.

## DC cases of the analog-ripple bench at the default tolerances (analog_ripple)

To save CPU time the DC cases of `vdda_ripple` moved into a transient of their own at the default tolerances.
In the `.ci/run` of commit a734e62 single conversions of a case then stood 0.06 to 0.2 mV from the other
four at fast and in mismatch samples 2 to 8, and set `analog_ripple` at fast (0.123 mVpp) and
`analog_ripple_mismatch` (up to 0.1997 mVpp in sample 8). The same DC transient of sample 8, rerun from that
run's deck (schematic), read 0.13, 0.009 and 0.20 mVpp for its three cases with ripple at the default
tolerances as in CI, 0.010, 0.007 and 0.001 mVpp without ripple at the default tolerances, and 0.004,
0.004 and 0.008 mVpp with ripple at `reltol=2e-4` and `trtol=1`. The outliers are the time step's error
under the ripple, not the stage, so the DC cases need the sine's tolerances again, or a floor of their own.

The DC transient now runs at `reltol=2e-4` with the default `trtol=7`, because a DC residue depends on no
timed edge. Its three cases then read at most 0.0083 mVpp over tt and mismatch samples 1 to 7, 0.0157 mVpp in sample 8
(0.008 at `trtol=1`) and 0.0034 mVpp at fast, against 0.123 mVpp at fast and up to 0.1997 mVpp in the
samples before (`signoff sim` of a scratch
configuration whose `vdda_ripple` deck holds the DC transient alone, tree of commit 6d1b717, schematic).
The same deck at `reltol=1e-3` read 0.0041 mVpp at tt in 29630 Newton iterations, against 55022 at
`reltol=2e-4`, so the DC transient costs about 1.9 times as much as before.

## Full-scale residue beyond Vref under mismatch (mismatch-margins)

At full scale the residue stands about 0.9 mV inside ±Vref without mismatch, so any offset at the residue
larger than that overloads the next stage. The first run of `function` on ten mismatch samples at tt (commit
79a224d, schematic) gave margins of -3.448 to +0.722 mV, negative in nine samples, each with a gross error at
an end step. The residue carried an offset of 2.1 mV (standard deviation), nearly constant over the
staircase, so it was set before the gain. The op-amp's output difference at the end of reset, which holds
its own offset, did not follow it (sample 10: -0.1 mV against a residue offset of +3.4 mV).

The cause was the two top-plate switches (24/0.15 each), which end the MDAC's sample as `phi1e` falls. Each
put about 12 fC of channel charge on its own top plate, and their mismatch in width, length and threshold
left a difference of some 0.5 fC, about 0.5 mV at the input and 2 mV at the residue. One 12/0.15 switch between
the two top plates now samples the difference, with the same 134 ohm between them, and its charge splits
evenly between two equal sides. Two 2/0.15 switches hold the common mode at `vcmi`, and a 32/0.15 dummy
keeps the load on `phi1e`, so the MDAC's instant does not move. On commit ac6d075 the margins are -0.371 to
+0.831 mV, negative in three samples, and the residue offset's spread is 0.86 mV. About a third of its
variance follows the op-amp's offset at reset, carried at -0.38 times, and the rest is not yet traced.
The margin without mismatch went from 0.918 to 0.879 mV (`doc/runs.md`).

## Settling error at fast set by the time step (settling)

With the MDAC's differential top-plate switch, `settling` read 0.2039 mV at fast with a floor of 0.1996 mV,
a floor share of 0.2508 against 0.25 (`signoff sim` at tt, slow and fast on commit ac6d075, schematic). At
the default `reltol=1e-3` the settled residue carries the Newton tolerance, so the figure at fast was mostly
the time step's error. The deck now sets `reltol=2e-4`, as the analog-ripple decks do, and gives 0.0025,
0.0133 and 0.0012 mV at tt, slow and fast with floors of 0.0037, 0.0002 and 0.0001 mV (same command on the
changed deck). The fast run took 84797 Newton iterations against 47282 before.

## Sampling instants spread under mismatch (skew_after_trim_mismatch)

The delay line and the clock generator's `phi1e` replica each set their starving current with a bias loop
whose mirror hung on one diode-connected 0.5/0.25 nfet (`MDIODE`) at about 0.3 V of overdrive. Its
threshold mismatch, some 25 mV one sigma, moved each block's current by about 19 % a sigma, and the two
blocks drew independently, so the sampling edge and `phi1e` moved in opposite directions. The 1/0.35
reference and copy pfets (`MPSET`, `MPBN`) added some 18 mV each. In sample 1 at tt the delay line's
`MDIODE` drew +69 mV, its starving current rose 42 % and its range fell to 703 ps, while the replica's drew
-31 mV and `phi1e` came at 1877 ps.

The mirror's nfets (`MDIODE`, `MSTARVE`, `MRSTARVE`, `MTAIL`) are now 1/1 units and the pfet reference, copy
and detector load 4/1.4, about 4.5 mV one sigma each. The longer drains moved both edges earlier, `phi1e`
by about 110 ps, so the delay line's fixed load `MCBASE` went from 17 to 12 units to keep code 32 on the
MDAC at tt. `signoff sim signoff/quillo.toml delay --corner tt --samples 4` on commits 6d1b717 and 3967c13
(schematic) gave:

| Sample | Code 32 edge (ps) | `phi1e` (ps) | Range (ps) | Code 32 edge less `phi1e` (ps) |
|---|---|---|---|---|
| none | 1676.9 to 1577.6 | 1603.8 to 1494.3 | 1004.6 to 989.1 | 73 to 83 |
| 1 | 1335.8 to 1522.9 | 1876.5 to 1514.8 | 703.2 to 927.0 | -541 to 8 |
| 2 | 1710.2 to 1574.3 | 1515.0 to 1436.7 | 1038.6 to 987.8 | 195 to 138 |
| 3 | 2100.7 to 1665.3 | 1690.2 to 1536.8 | 1359.0 to 1065.4 | 411 to 129 |
| 4 | 1943.5 to 1601.5 | 1561.5 to 1469.8 | 1226.4 to 1008.9 | 382 to 132 |

Over samples 1 to 12 of scratch decks made from those runs, the spread (one sigma) of the code-32 edge went
from 211 to 35 ps, of `phi1e` from 242 to 36 ps and of the range from 180 to 33 ps. The delay rows hold at
slow and fast (smallest step 14.59 and 14.70 ps, range 973.3 and 953.4 ps), and the delay floor at tt went
from 0.076 to 0.113 ps.

## Crossings missed by the mended circuit (crossed corners)

The crossed-corner run on the schematics of commit 30b7571 (`doc/runs.md`) found the delay line's largest
step at 20.91 ps at `fast_high_passives` and its range at 718 ps at `slow_low_passives`, against 19.76 and
781 ps on commit 6d1b717 at the same crossings. The long-channel mirrors moved the starving current's
spread between the crossings where passives and transistors go opposite ways, and the delay line's fixed
and switched loads follow the capacitors. At `slow_low_passives` the op-amp's output common mode ended at
0.486 V in `opamp_settling` and at 0.683 V after `startup`'s 100 ns supply ramp (0.672 V on commit
6d1b717), so it dates from the start-up circuit's change that ties `cmfb` to `pbias`. The loop bench gave
29.1° of reset margin at `fast_cold`, still from its misplaced reset operating point, and found no
common-mode crossing at `fast_high_passives`. None of these is mended yet. They stand on the pending list.

## Skew after trim met on the core's schematic only (skew_after_trim)

`skew_after_trim`, `skew_after_trim_mismatch` and the three aligned-code rows were given as met from
`signoff/quillo.toml`, which simulates the core's schematic with estimated wire loads. A whole-stage run with
the drawn core extracted, made outside the project's benches and not recorded in `runs/`, fails skew after
trim at every corner and under mismatch. In the drawn clock generator and delay line the wiring slows the
`phi1e` replica path more than the sampling path, so the comparators sample ahead of the MDAC by more than
the delay line can take up within the search's codes. The aligned code moves beyond the search's clamp at tt
and beyond code 63 at slow and fast.

The project's runs did not show it, because `signoff/core.toml` times the extracted sampling edges against
`clk` and against each other (`smp_spread`) but never against `phi1e`, and the stage's configuration does not
simulate the drawn core. No bench of the project gives a figure for this case yet. It is not mended and
stands on the pending list (`skew-extracted`).
