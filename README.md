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

RESULTS_TABLE

## Set-up

On a machine with the tools below, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make convert` | The main job: builds the netlists from the xschem sources, picks the trim code on the transistors and converts 100 samples of the full-scale 47.3 MHz tone at the typical corner (`signoff sim signoff/quillo.toml convert --corner tt --samples 0`), recorded in `runs/convert.txt` with a picture of input, code and residue in `doc/convert.png`. It exits 0 when the conversions ran |
| `bash .ci/run` | Installs what it uses, builds everything, runs the tests (`make test`: pytest, then `signoff run signoff/quillo.toml`) and prints the pending list |

The project needs `signoff`, the sign-off command on this machine's PATH, which runs the benches at every
corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. It also needs ngspice, xschem and the sky130A PDK under `$PDK_ROOT`, and Python 3 with the
packages of `requirements.txt` (numpy, scipy, matplotlib, pytest).
