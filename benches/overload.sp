* ------------------------------------------------------------------------------
* overload.sp    whole modulator driven past full scale
* ------------------------------------------------------------------------------

.include ../circuit/sdm.spice

.param period = 1953.125n
.param edge   = 2n
.param tclk   = 0
.param tctl   = 30n
.param rst    = 8
.param over   = 64
.param uover  = 0.6
.param uin    = 0.125

* ------------------------------------------------------------------------------
* supply, references and clock
* ------------------------------------------------------------------------------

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

VCLK   clks  0     pulse(0 {vdd} {tclk} {edge} {edge} {period/2 - edge} {period})
RCLK   clks  clk   50

* solver breakpoints, as in the mod_dc fixture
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

* ------------------------------------------------------------------------------
* input step
* ------------------------------------------------------------------------------

* uover from the start, through the reset and over cycles after it, then uin.
* The step comes with the control edges, early in phase 1 of cycle rst + over.
VINP   inps  0     pwl(0 {0.6 + uover/2} {(rst + over)*period + tctl} {0.6 + uover/2}
+                      {(rst + over)*period + tctl + edge} {0.6 + uin/2})
RINP   inps  inp   1k
VINN   inns  0     pwl(0 {0.6 - uover/2} {(rst + over)*period + tctl} {0.6 - uover/2}
+                      {(rst + over)*period + tctl + edge} {0.6 - uin/2})
RINN   inns  inn   1k

* ------------------------------------------------------------------------------
* controls, CAL off and trim code 32
* ------------------------------------------------------------------------------

VRSTI  rstis  0  pwl(0 {vdd} {rst*period + tctl} {vdd} {rst*period + tctl + edge} 0)
RRSTI  rstis  rsti   1k
VCAL   cals   0  0
RCAL   cals   cal    1k
VTSIGN tsigns 0  0
RTSIGN tsigns tsign  1k
VTMAG  tmags  0  0
RTMAG0 tmags  tmag0  1k
RTMAG1 tmags  tmag1  1k
RTMAG2 tmags  tmag2  1k
RTMAG3 tmags  tmag3  1k
RTMAG4 tmags  tmag4  1k
RTMAG5 tmags  tmag5  1k

* ------------------------------------------------------------------------------
* modulator and its loads
* ------------------------------------------------------------------------------

xdut   vdd vss inp inn vrefp vrefn clk cal rsti tsign tmag0 tmag1 tmag2 tmag3 tmag4 tmag5 d clkd sdm

XLD    d     vss   cparasitic c=10f
XLC    clkd  vss   cparasitic c=10f

.option rshunt=1e12 gmin=1e-11 itl4=1000 interp

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

* python3 -m jerkfree.overload run takes this deck through the whole-circuit
* driver, which replaces the analysis. 8 + 64 cycles, 128 to recover, 512 counted.
.tran {period/4} {712*period} 0 20n

.end
