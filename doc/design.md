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
| `benches/` | ngspice decks of the whole stage (`stage.inc` is their shared fixture) and of blocks (`benches/blocks/`) |
| `quillo/` | Measurement code (edges, skew, ripple, conversions, out-of-range events) and the command benches |
| `tests/` | pytest tests of the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | `quillo.toml`, the locked limits and the pending list |
| `doc/` | The design review table and the design failures |
