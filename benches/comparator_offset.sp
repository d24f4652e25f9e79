* ------------------------------------------------------------------------------
* comparator_offset.sp    comparator threshold and hysteresis
* ------------------------------------------------------------------------------

.include ../circuit/clkgen.spice
.include ../circuit/summer.spice
.include ../circuit/comparator.spice

.param period=1953.125n ramp=1.5m cycles=60 tramp={1553.125n}

* reltol 1e-4, because at the default 1e-3 ngspice steps through the
* regeneration in about one time constant and gets sub-mV decisions wrong.
* The 20 ns step limit and the breakpoints are those of the whole-circuit decks.
.option reltol=1e-4 itl4=1000

* ------------------------------------------------------------------------------
* supplies, clock and common mode
* ------------------------------------------------------------------------------

VDD  vdd  0 {vdd}
VDDC vddc 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 100n 2n 2n 974.56n {period})
RCLK clk_src clk 50

VCM  vcm_src 0 0.6
RCM  vcm_src vcm 10
CCM  vcm 0 100n

* breakpoints after both clock edges, as in the whole-circuit fixture
VBD1 bd1 0 pulse(0 1 {100n + 2n} 2n 2n {period/2 - 2n} {period})
RBD1 bd1 0 1meg
VBD2 bd2 0 pulse(0 1 {100n + 6n} 2n 2n {period/2 - 2n} {period})
RBD2 bd2 0 1meg
VBD3 bd3 0 pulse(0 1 {100n + 10n} 3n 3n {period/2 - 3n} {period})
RBD3 bd3 0 1meg
VBD4 bd4 0 pulse(0 1 {100n + 16n} 3n 3n {period/2 - 3n} {period})
RBD4 bd4 0 1meg
VBD5 bd5 0 pulse(0 1 {100n + 24n} 4n 4n {period/2 - 4n} {period})
RBD5 bd5 0 1meg
VBD6 bd6 0 pulse(0 1 {100n + 32n} 4n 4n {period/2 - 4n} {period})
RBD6 bd6 0 1meg
VBD7 bd7 0 pulse(0 1 {100n + 40n} 5n 5n {period/2 - 5n} {period})
RBD7 bd7 0 1meg
VBD8 bd8 0 pulse(0 1 {100n + 50n} 6n 6n {period/2 - 6n} {period})
RBD8 bd8 0 1meg

XCG vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc clkd clkgen

* ------------------------------------------------------------------------------
* input, a slow triangle from -ramp to +ramp and back
* ------------------------------------------------------------------------------

* Sampled once a cycle, the triangle becomes a staircase of 2*ramp/cycles at
* the source (0.05 mV), which the summer attenuates by about 1 %. The
* turns fall in the middle of phase 2, while the sampling gates are off.
VDP inp_src vcm_src PWL(0 {-ramp/2} {tramp} {-ramp/2} {tramp + cycles*period} {ramp/2}
+                       {tramp + 2*cycles*period} {-ramp/2})
VDN inn_src vcm_src PWL(0 {ramp/2} {tramp} {ramp/2} {tramp + cycles*period} {-ramp/2}
+                       {tramp + 2*cycles*period} {ramp/2})
RINP inp_src inp 1k
RINN inn_src inn 1k

* ------------------------------------------------------------------------------
* summer, every input plate of a side on the signal
* ------------------------------------------------------------------------------

* All 25 units of a side move together, so yp - yn follows the input almost
* one to one while the top plates carry their loop load.
XSUM vdd 0 inp inn inp inn inp inn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb yp yn summer

* ------------------------------------------------------------------------------
* comparator and its load
* ------------------------------------------------------------------------------

XCMP vddc 0 yp yn phc d db comparator

* first inverters of the DAC switch drivers
XLD1 dl  d  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLD2 dl  d  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XLD3 dbl db 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XLD4 dbl db vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XCW3 d  0 cparasitic c=20f $ 200 um to the DAC switches
XCW4 db 0 cparasitic c=20f

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

* python3 -m jerkfree.modelrun reads the comparator input at each decision and
* D after it from the file written here.
.tran 0.1n {tramp + 2*cycles*period + 400n} 0 20n
.save phc d yp yn

.control
set num_threads=1
run
rusage all
let ydiff = v(yp) - v(yn)
wrdata comparator_offset.txt v(phc) v(d) ydiff
.endc

.end
