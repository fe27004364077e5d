* full-scale 47.3 MHz sine of the analog-ripple bench, on for conversions 3 to 7 over the deck's vinp_dc
* and vinn_dc, with the fine steps and tolerance that its floor is measured at
* The sine restarts 2 ns into every period, after the next stage has taken the residue, so that each
* conversion samples it at its rising zero crossing, where the slope of 74 mV/ns a side turns any movement
* of the MDAC's instant into residue. sine_at is the MDAC's instant at tt, 1.37 ns after the clk pin's fall
* at 50.1 ns; at slow and fast it lies within 0.3 ns of it, where the slope is within 1 % of its peak.
vsine_on sine_on 0 pwl(0 0 {3*per+2n} 0 {3*per+2.2n} 1 {8*per+2n} 1 {8*per+2.2n} 0)
* the times are parameters of their own, because a braced expression in a B source is pasted in bare
.param sine_at=51.47n sine_restart=2n
bsinp vinp_s vinp_dc v = 0.25*sin(2.971947e8*(time - per*floor((time - sine_restart)/per) - sine_at))*v(sine_on)
bsinn vinn_s vinn_dc v = -0.25*sin(2.971947e8*(time - per*floor((time - sine_restart)/per) - sine_at))*v(sine_on)
* a breakpoint at each restart, and its pair in the quiet end of the amplify phase
vrestart restart 0 pulse(0 1m {sine_restart} 10p 10p 90n {per})
rrestart restart 0 1meg

* fine steps for the sine's conversions alone, whose samples move with the MDAC's and the comparators'
* edges; the deck's control block switches the tone on from 290 ns to 800 ns
.param pace_centre=1.0n pace_width=1.2n pace_from={3*per-10n}
.include $ROOT/benches/pace.inc

* at slow two runs that differ only in their time points read 0.06 mV apart at the default relative
* tolerance of 1e-3, 0.023 mV at 5e-4 and 0.002 mV at 2e-4
.option reltol=2e-4
