* breakpoints every 50 ps from 0.5 to 3.1 ns after each fall of a 10 MHz clk that falls at 50 ns
vg0 g0 0 pulse(0 1m 50.5n 50p 50p 50p 100n)
rg0 g0 0 1meg
vg1 g1 0 pulse(0 1m 50.7n 50p 50p 50p 100n)
rg1 g1 0 1meg
vg2 g2 0 pulse(0 1m 50.9n 50p 50p 50p 100n)
rg2 g2 0 1meg
vg3 g3 0 pulse(0 1m 51.1n 50p 50p 50p 100n)
rg3 g3 0 1meg
vg4 g4 0 pulse(0 1m 51.3n 50p 50p 50p 100n)
rg4 g4 0 1meg
vg5 g5 0 pulse(0 1m 51.5n 50p 50p 50p 100n)
rg5 g5 0 1meg
vg6 g6 0 pulse(0 1m 51.7n 50p 50p 50p 100n)
rg6 g6 0 1meg
vg7 g7 0 pulse(0 1m 51.9n 50p 50p 50p 100n)
rg7 g7 0 1meg
vg8 g8 0 pulse(0 1m 52.1n 50p 50p 50p 100n)
rg8 g8 0 1meg
vg9 g9 0 pulse(0 1m 52.3n 50p 50p 50p 100n)
rg9 g9 0 1meg
vg10 g10 0 pulse(0 1m 52.5n 50p 50p 50p 100n)
rg10 g10 0 1meg
vg11 g11 0 pulse(0 1m 52.7n 50p 50p 50p 100n)
rg11 g11 0 1meg
vg12 g12 0 pulse(0 1m 52.9n 50p 50p 50p 100n)
rg12 g12 0 1meg
