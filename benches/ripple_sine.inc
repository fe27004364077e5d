* full-scale 47.3 MHz sine of the analog-ripple decks, on from 3 to 9 periods over the deck's vinp_dc and
* vinn_dc, with the fine steps and tolerance that its floor is measured at
vsine_on sine_on 0 pwl(0 0 {3*per} 0 {3*per+200p} 1 {9*per} 1 {9*per+200p} 0)
* the sine's start is a parameter of its own, because a braced expression in a B source is pasted in bare
.param sine_start={3*per}
bsinp vinp_s vinp_dc v = 0.25*sin(2.971947e8*(time - sine_start))*v(sine_on)
bsinn vinn_s vinn_dc v = -0.25*sin(2.971947e8*(time - sine_start))*v(sine_on)

* fine steps for the sine case alone, whose samples move with the MDAC's and the comparators' edges; a
* deck's control block stops the tone at 9 periods
.param pace_centre=1.0n pace_width=1.2n pace_from={3*per-10n}
.include $ROOT/benches/pace.inc

* at slow two runs that differ only in their time points read 0.06 mV apart at the default relative
* tolerance of 1e-3, 0.023 mV at 5e-4 and 0.002 mV at 2e-4
.option reltol=2e-4
