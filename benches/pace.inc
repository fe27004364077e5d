* fine time steps from each fall of clk to the last sampling edge
* The step is forced by the truncation error of a 10 GHz tone on a capacitor of its own and not by
* breakpoints, because ngspice restarts its integration at first order at every breakpoint, and a window of
* breakpoints 50 ps apart moved the clock path's edges by 3 to 4 ps with their position alone. A deck sets
* pace_centre and pace_width (time after the fall and half-width of the window) and pace_from (when the
* tone starts, after 0), and moves its phase by vpace_shift (ps) for its numerical floor.
vpace_on pace_on 0 pwl(0 0 {pace_from} 0 {pace_from+1n} 1)
vpace_shift pace_shift 0 0
* the window's times are parameters of their own, because a braced sum in a B source's expression is
* pasted in without its parentheses
.param pace_period={clk_high+clk_low} pace_at={clk_high+0.1n+pace_centre}
bpace pace 0 v = v(pace_on) * sin(6.2832e10*(time + 1e-12*v(pace_shift)))
+ * exp(-pow((time - pace_period*floor(time/pace_period) - pace_at)/pace_width, 4))
cpace pace 0 100p

* The truncation error's tolerance is tightened from 7 so that the edges follow the forced steps. The charge
* tolerance is loosened from 1e-14 C, which lets the clock path's small nodes take long steps outside the
* window, where nothing is timed, and stays below the sampling capacitors' charge.
.option trtol=1 chgtol=1e-13
