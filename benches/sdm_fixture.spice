* ------------------------------------------------------------------------------
* sdm_fixture.spice    supplies, references and clock for whole-circuit runs
* ------------------------------------------------------------------------------

.include ../circuit/sdm.spice

.param period = 1953.125n
.param edge   = 2n
.param tclk   = 0

* supply and references
VSUP   vdds  0     {vdd}
RSUP   vdds  vdd   1
CSUP   vdd   0     100n
VSS    vss   0     0
VREFP  refps 0     0.85
RREFP  refps vrefp 10
CREFP  vrefp 0     100n
VREFN  refns 0     0.35
RREFN  refns vrefn 10
CREFN  vrefn 0     100n

* input, u differential about 0.6 V
VINP   inps  0     {0.6 + uin/2}
RINP   inps  inp   1k
VINN   inns  0     {0.6 - uin/2}
RINN   inns  inn   1k

* clock, high in phase 1
VCLK   clks  0     pulse(0 {vdd} {tclk} {edge} {edge} {period/2 - edge} {period})
RCLK   clks  clk   50

* solver breakpoints
* Each source drives 1 MOhm and nothing else. Its corners put time steps
* into the first 60 ns after both clock edges, where the clock generator's
* delayed phases and the comparator decision arrive. Without them the step has
* grown to a few ns by then and ngspice stops with 'timestep too small'.
VBD1   bd1   0     pulse(0 1 {tclk + 2n}  2n 2n {period/2 - 2n} {period})
RBD1   bd1   0     1meg
VBD2   bd2   0     pulse(0 1 {tclk + 6n}  2n 2n {period/2 - 2n} {period})
RBD2   bd2   0     1meg
VBD3   bd3   0     pulse(0 1 {tclk + 10n} 3n 3n {period/2 - 3n} {period})
RBD3   bd3   0     1meg
VBD4   bd4   0     pulse(0 1 {tclk + 16n} 3n 3n {period/2 - 3n} {period})
RBD4   bd4   0     1meg
VBD5   bd5   0     pulse(0 1 {tclk + 24n} 4n 4n {period/2 - 4n} {period})
RBD5   bd5   0     1meg
VBD6   bd6   0     pulse(0 1 {tclk + 32n} 4n 4n {period/2 - 4n} {period})
RBD6   bd6   0     1meg
VBD7   bd7   0     pulse(0 1 {tclk + 40n} 5n 5n {period/2 - 5n} {period})
RBD7   bd7   0     1meg
VBD8   bd8   0     pulse(0 1 {tclk + 50n} 6n 6n {period/2 - 6n} {period})
RBD8   bd8   0     1meg

xdut   vdd vss inp inn vrefp vrefn clk cal rsti tsign tmag0 tmag1 tmag2 tmag3 tmag4 tmag5 d clkd sdm

* logic inputs of the next stage
XLD    d    vss   cparasitic c=10f
XLC    clkd vss   cparasitic c=10f

* solver
* Idle plates are held only by capacitors and open switches, so every node gets
* 1e12 Ohm to ground. Output is interpolated on the analysis step, a quarter
* period, which keeps every mid-phase-2 state for a restart.
.option rshunt=1e12 gmin=1e-11 itl4=1000 interp
