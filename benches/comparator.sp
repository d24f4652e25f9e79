* ------------------------------------------------------------------------------
* comparator.sp    comparator decisions at 1 mV and on a slow ramp
* ------------------------------------------------------------------------------

.include ../circuit/clkgen.spice
.include ../circuit/summer.spice
.include ../circuit/comparator.spice

.param period=1953.125n turn=1553.125n level=0.5m ramp=2m rise=64
.param start={turn + 7*period}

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
* input, +1 mV and -1 mV in alternate cycles, then a slow ramp
* ------------------------------------------------------------------------------

* Cycles 0 to 6 alternate. The ramp rises from -ramp to +ramp over rise cycles
* from cycle 8 and falls back as slowly, so the last 2*rise decisions hold the
* ramp alone. Every change of sign or slope falls in the middle of phase 2.
VDP inp_src vcm_src PWL(0 {level} {turn} {level} {turn + 2n} {-level}
+ {turn + period} {-level} {turn + period + 2n} {level}
+ {turn + 2*period} {level} {turn + 2*period + 2n} {-level}
+ {turn + 3*period} {-level} {turn + 3*period + 2n} {level}
+ {turn + 4*period} {level} {turn + 4*period + 2n} {-level}
+ {turn + 5*period} {-level} {turn + 5*period + 2n} {level}
+ {turn + 6*period} {level} {turn + 6*period + 2n} {-ramp/2}
+ {start} {-ramp/2} {start + rise*period} {ramp/2} {start + 2*rise*period} {-ramp/2})
VDN inn_src vcm_src PWL(0 {-level} {turn} {-level} {turn + 2n} {level}
+ {turn + period} {level} {turn + period + 2n} {-level}
+ {turn + 2*period} {-level} {turn + 2*period + 2n} {level}
+ {turn + 3*period} {level} {turn + 3*period + 2n} {-level}
+ {turn + 4*period} {-level} {turn + 4*period + 2n} {level}
+ {turn + 5*period} {level} {turn + 5*period + 2n} {-level}
+ {turn + 6*period} {-level} {turn + 6*period + 2n} {ramp/2}
+ {start} {ramp/2} {start + rise*period} {-ramp/2} {start + 2*rise*period} {ramp/2})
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

.tran 0.1n {start + 2*rise*period + 400n} 0 20n
.save phc d db yp yn vddc#branch

.control
* meas results go to /dev/null, so the log carries only the figures
set num_threads=1
run
rusage all
let half = 0.5 * vecmax(v(d))

* decision time, cycles 1 to 6, both signs
let decide = 0
foreach k 2 3 4 5 6 7
  meas tran tphc when v(phc)=$&half rise=$k > /dev/null
  meas tran td when v(d)=$&half cross=1 td=$&tphc > /dev/null
  meas tran tdb when v(db)=$&half cross=1 td=$&tphc > /dev/null
  let later = (td + tdb + abs(td - tdb)) / 2 - tphc
  let decide = (decide + later + abs(decide - later)) / 2
end
let decide_ns = decide * 1e9

* D 40 ns after each decision, cycles 0 to 6
let wrong = 0
foreach k 1 3 5 7
  meas tran tphc when v(phc)=$&half rise=$k > /dev/null
  let tk = tphc + 40n
  meas tran dk find v(d) at=$&tk > /dev/null
  let wrong = wrong + (dk lt half)
end
foreach k 2 4 6
  meas tran tphc when v(phc)=$&half rise=$k > /dev/null
  let tk = tphc + 40n
  meas tran dk find v(d) at=$&tk > /dev/null
  let wrong = wrong + (dk gt half)
end

* toggles of D from the cycle 0 decision to the end of cycle 6
meas tran tfirst when v(phc)=$&half rise=1 > /dev/null
meas tran tlast when v(phc)=$&half rise=8 > /dev/null
let tfrom = tfirst + 40n
let dhigh = v(d) gt half
let npts = length(dhigh)
let within = (time[1,npts-1] gt tfrom) * (time[1,npts-1] lt tlast)
let toggles = mean(abs(dhigh[1,npts-1] - dhigh[0,npts-2]) * within) * (npts - 1)

* whole cycles 1 to 6
meas tran iavg avg vddc#branch from=2053.125n to=13771.875n > /dev/null
let idd_ua = -iavg * 1e6

echo "decide_ns = $&decide_ns"
echo "wrong = $&wrong"
echo "toggles = $&toggles"
echo "idd_ua = $&idd_ua"

* python3 -m jerkfree.comparator fits the threshold to the ramp decisions
let ydiff = v(yp) - v(yn)
wrdata comparator_ramp.txt v(phc) v(d) ydiff
.endc

.end
