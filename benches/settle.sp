* ------------------------------------------------------------------------------
* settle.sp    first integrator settling and input sampling
* ------------------------------------------------------------------------------

.include ../circuit/int1.spice
.include ../circuit/trim.spice
.include ../circuit/int2.spice
.include ../circuit/summer.spice
.include ../circuit/bias.spice
.include ../circuit/ladder.spice

.param tper=1953.1n th={tper/2} tstretch=3u toff=20n
.param tsw={6*tper+tstretch} nsw=44

* ------------------------------------------------------------------------------
* supplies, references and bias
* ------------------------------------------------------------------------------

VDD    VDD 0 {vdd}
VSS    VSS 0 0
VRP    RP 0 0.85
RRP    RP VREFP 10
CRP    VREFP 0 100n
VRN    RN 0 0.35
RRN    RN VREFN 10
CRN    VREFN 0 100n

* ladder on the bench reference
XLAD   VSS VREFP VREFN VCM VCMI VTP VTN ladder

* bias block on its own supply
VDDB   VDDB 0 {vdd}
XBIAS  VDDB VSS IB IB2 bias
XCW1   IB   VSS cparasitic c=20f
XCW2   IB2  VSS cparasitic c=20f

* ------------------------------------------------------------------------------
* phases
* ------------------------------------------------------------------------------

* The clock generator is replaced by sources with its timing (20 ns gap, early
* phases 8 ns ahead, 2 ns edges, 50 ohm). Phase 2 of the sixth cycle is held
* for tstretch more, so the settled value is seen in the same run. The nsw
* sweep cycles follow from tsw. Every event is moved toff earlier, so the
* operating point is found in phase 1.
VP1    P1A 0 PULSE(0 {vdd} {10n-toff} 2n 2n {th-22n} {tper} 6)
VP1W   P1S P1A PULSE(0 {vdd} {tsw+10n-toff} 2n 2n {th-22n} {tper} {nsw})
VP1B   P1BA 0 PULSE({vdd} 0 {10n-toff} 2n 2n {th-22n} {tper} 6)
VP1BW  P1BS P1BA PULSE(0 {-vdd} {tsw+10n-toff} 2n 2n {th-22n} {tper} {nsw})
VP1E   P1EA 0 PULSE(0 {vdd} {10n-toff} 2n 2n {th-30n} {tper} 6)
VP1EW  P1ES P1EA PULSE(0 {vdd} {tsw+10n-toff} 2n 2n {th-30n} {tper} {nsw})
VP1EB  P1EBA 0 PULSE({vdd} 0 {10n-toff} 2n 2n {th-30n} {tper} 6)
VP1EBW P1EBS P1EBA PULSE(0 {-vdd} {tsw+10n-toff} 2n 2n {th-30n} {tper} {nsw})
VP2    P2A 0 PULSE(0 {vdd} {th+10n-toff} 2n 2n {th-22n} {tper} 5)
VP2X   P2X P2A PULSE(0 {vdd} {5*tper+th+10n-toff} 2n 2n {th-22n+tstretch} 1 1)
VP2W   P2S P2X PULSE(0 {vdd} {tsw+th+10n-toff} 2n 2n {th-22n} {tper} {nsw})
VP2B   P2BA 0 PULSE({vdd} 0 {th+10n-toff} 2n 2n {th-22n} {tper} 5)
VP2BX  P2BX P2BA PULSE(0 {-vdd} {5*tper+th+10n-toff} 2n 2n {th-22n+tstretch} 1 1)
VP2BW  P2BS P2BX PULSE(0 {-vdd} {tsw+th+10n-toff} 2n 2n {th-22n} {tper} {nsw})
VP2E   P2EA 0 PULSE(0 {vdd} {th+10n-toff} 2n 2n {th-30n} {tper} 5)
VP2EX  P2EX P2EA PULSE(0 {vdd} {5*tper+th+10n-toff} 2n 2n {th-30n+tstretch} 1 1)
VP2EW  P2ES P2EX PULSE(0 {vdd} {tsw+th+10n-toff} 2n 2n {th-30n} {tper} {nsw})
VP2EB  P2EBA 0 PULSE({vdd} 0 {th+10n-toff} 2n 2n {th-30n} {tper} 5)
VP2EBX P2EBX P2EBA PULSE(0 {-vdd} {5*tper+th+10n-toff} 2n 2n {th-30n+tstretch} 1 1)
VP2EBW P2EBS P2EBX PULSE(0 {-vdd} {tsw+th+10n-toff} 2n 2n {th-30n} {tper} {nsw})
RP1    P1S PH1 50
RP1B   P1BS PH1B 50
RP1E   P1ES PH1E 50
RP1EB  P1EBS PH1EB 50
RP2    P2S PH2 50
RP2B   P2BS PH2B 50
RP2E   P2ES PH2E 50
RP2EB  P2EBS PH2EB 50

* ------------------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------------------

* Cycles 0 to 2 reset, cycle 3 takes x1 to -0.125 V, cycle 4 leaves Cs1 at
* VREFN on the P side, and cycle 5 samples the largest input and takes the
* largest DAC step (INP 0.85 V on a plate at 0.35 V, D = 0).
*
* Sweep from tsw: INP takes each level from 0.35 to 0.85 V in 25 mV steps for
* two cycles, INN the mirror level. D alternates every cycle, so each level is
* sampled once after the P plate held VREFN and once after VREFP. Low and high
* levels take turns, which keeps x1 within 0.125 V of zero.
VINP   INPS 0 PWL(0 0.6 {3*tper+th+100n-toff} 0.6 {3*tper+th+102n-toff} 0.35
+                 {4*tper+th+100n-toff} 0.35 {4*tper+th+102n-toff} 0.85
+                 {tsw-tper+th+100n-toff} 0.85 {tsw-tper+th+102n-toff} 0.35
+                 {tsw+1*tper+th+100n-toff} 0.35 {tsw+1*tper+th+102n-toff} 0.85
+                 {tsw+3*tper+th+100n-toff} 0.85 {tsw+3*tper+th+102n-toff} 0.375
+                 {tsw+5*tper+th+100n-toff} 0.375 {tsw+5*tper+th+102n-toff} 0.825
+                 {tsw+7*tper+th+100n-toff} 0.825 {tsw+7*tper+th+102n-toff} 0.4
+                 {tsw+9*tper+th+100n-toff} 0.4 {tsw+9*tper+th+102n-toff} 0.8
+                 {tsw+11*tper+th+100n-toff} 0.8 {tsw+11*tper+th+102n-toff} 0.425
+                 {tsw+13*tper+th+100n-toff} 0.425 {tsw+13*tper+th+102n-toff} 0.775
+                 {tsw+15*tper+th+100n-toff} 0.775 {tsw+15*tper+th+102n-toff} 0.45
+                 {tsw+17*tper+th+100n-toff} 0.45 {tsw+17*tper+th+102n-toff} 0.75
+                 {tsw+19*tper+th+100n-toff} 0.75 {tsw+19*tper+th+102n-toff} 0.475
+                 {tsw+21*tper+th+100n-toff} 0.475 {tsw+21*tper+th+102n-toff} 0.725
+                 {tsw+23*tper+th+100n-toff} 0.725 {tsw+23*tper+th+102n-toff} 0.5
+                 {tsw+25*tper+th+100n-toff} 0.5 {tsw+25*tper+th+102n-toff} 0.7
+                 {tsw+27*tper+th+100n-toff} 0.7 {tsw+27*tper+th+102n-toff} 0.525
+                 {tsw+29*tper+th+100n-toff} 0.525 {tsw+29*tper+th+102n-toff} 0.675
+                 {tsw+31*tper+th+100n-toff} 0.675 {tsw+31*tper+th+102n-toff} 0.55
+                 {tsw+33*tper+th+100n-toff} 0.55 {tsw+33*tper+th+102n-toff} 0.65
+                 {tsw+35*tper+th+100n-toff} 0.65 {tsw+35*tper+th+102n-toff} 0.575
+                 {tsw+37*tper+th+100n-toff} 0.575 {tsw+37*tper+th+102n-toff} 0.625
+                 {tsw+39*tper+th+100n-toff} 0.625 {tsw+39*tper+th+102n-toff} 0.6)
VINN   INNS 0 PWL(0 0.6 {3*tper+th+100n-toff} 0.6 {3*tper+th+102n-toff} 0.85
+                 {4*tper+th+100n-toff} 0.85 {4*tper+th+102n-toff} 0.35
+                 {tsw-tper+th+100n-toff} 0.35 {tsw-tper+th+102n-toff} 0.85
+                 {tsw+1*tper+th+100n-toff} 0.85 {tsw+1*tper+th+102n-toff} 0.35
+                 {tsw+3*tper+th+100n-toff} 0.35 {tsw+3*tper+th+102n-toff} 0.825
+                 {tsw+5*tper+th+100n-toff} 0.825 {tsw+5*tper+th+102n-toff} 0.375
+                 {tsw+7*tper+th+100n-toff} 0.375 {tsw+7*tper+th+102n-toff} 0.8
+                 {tsw+9*tper+th+100n-toff} 0.8 {tsw+9*tper+th+102n-toff} 0.4
+                 {tsw+11*tper+th+100n-toff} 0.4 {tsw+11*tper+th+102n-toff} 0.775
+                 {tsw+13*tper+th+100n-toff} 0.775 {tsw+13*tper+th+102n-toff} 0.425
+                 {tsw+15*tper+th+100n-toff} 0.425 {tsw+15*tper+th+102n-toff} 0.75
+                 {tsw+17*tper+th+100n-toff} 0.75 {tsw+17*tper+th+102n-toff} 0.45
+                 {tsw+19*tper+th+100n-toff} 0.45 {tsw+19*tper+th+102n-toff} 0.725
+                 {tsw+21*tper+th+100n-toff} 0.725 {tsw+21*tper+th+102n-toff} 0.475
+                 {tsw+23*tper+th+100n-toff} 0.475 {tsw+23*tper+th+102n-toff} 0.7
+                 {tsw+25*tper+th+100n-toff} 0.7 {tsw+25*tper+th+102n-toff} 0.5
+                 {tsw+27*tper+th+100n-toff} 0.5 {tsw+27*tper+th+102n-toff} 0.675
+                 {tsw+29*tper+th+100n-toff} 0.675 {tsw+29*tper+th+102n-toff} 0.525
+                 {tsw+31*tper+th+100n-toff} 0.525 {tsw+31*tper+th+102n-toff} 0.65
+                 {tsw+33*tper+th+100n-toff} 0.65 {tsw+33*tper+th+102n-toff} 0.55
+                 {tsw+35*tper+th+100n-toff} 0.55 {tsw+35*tper+th+102n-toff} 0.625
+                 {tsw+37*tper+th+100n-toff} 0.625 {tsw+37*tper+th+102n-toff} 0.575
+                 {tsw+39*tper+th+100n-toff} 0.575 {tsw+39*tper+th+102n-toff} 0.6)
RINP   INPS INP 1k
RINN   INNS INN 1k

* comparator outputs change in the gap before phase 2
VD     DA 0 PWL(0 {vdd} {4*tper+th-5n-toff} {vdd} {4*tper+th-3n-toff} 0)
VDW    DS DA PULSE(0 {vdd} {tsw+th-5n-toff} 2n 2n {tper-2n} {2*tper})
VDB    DBA 0 PWL(0 0 {4*tper+th-5n-toff} 0 {4*tper+th-3n-toff} {vdd})
VDBW   DBS DBA PULSE(0 {-vdd} {tsw+th-5n-toff} 2n 2n {tper-2n} {2*tper})
RD     DS D 1k
RDB    DBS DB 1k

* RSTI is released early in phase 1, as the logic does on CLKD. CAL rises in
* phase 2 of the last sweep cycle, not on CLKD, so that the two CAL cycles at
* the end short plates that held VREFN and VREFP.
VRST   RSTS 0 PWL(0 {vdd} {3*tper+30n-toff} {vdd} {3*tper+32n-toff} 0)
RRST   RSTS RSTI 1k
VCAL   CALS 0 PWL(0 0 {tsw+41*tper+th+100n-toff} 0 {tsw+41*tper+th+102n-toff} {vdd})
RCAL   CALS CAL 1k

* trim at code 32
VTS    TSS 0 0
RTS    TSS TSIGN 1k
VTM    TMS 0 0
RTM0   TMS TMAG0 1k
RTM1   TMS TMAG1 1k
RTM2   TMS TMAG2 1k
RTM3   TMS TMAG3 1k
RTM4   TMS TMAG4 1k
RTM5   TMS TMAG5 1k

* ------------------------------------------------------------------------------
* first integrator with its trim and loads
* ------------------------------------------------------------------------------

X1     VDD VSS INP INN VREFP VREFN VCM VCMI IB SUMP SUMN OUTP OUTN
+      PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB D DB CAL RSTI int1
XT     VDD VSS SUMP SUMN VCM VCMI VTP VTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+      TSIGN TMAG0 TMAG1 TMAG2 TMAG3 TMAG4 TMAG5 trim

* next stages: second integrator and summer
X2     VDD VSS OUTP OUTN VCM VCMI IB2 X2P X2N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+      RSTI int2
XS     VDD VSS INP INN OUTP OUTN X2P X2N VCM PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+      YP YN summer

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

.option reltol=1e-4
.tran 1n {tsw+(nsw-1)*tper+th-toff} 0 2n
.save v(OUTP) v(OUTN) v(SUMP) v(SUMN) v(VCMI) v(INPS) v(INNS)
+ v(x1.xsc.botp) v(x1.xsc.botn) v(x1.xsc.topp) v(x1.xsc.topn)

.control
set num_threads=1
run
rusage time
let vx = v(OUTP) - v(OUTN)
let vcs = v(x1.xsc.botp) - v(x1.xsc.topp) - v(x1.xsc.botn) + v(x1.xsc.topn)
let verr = v(x1.xsc.botp) - v(x1.xsc.topp) - v(x1.xsc.botn) + v(x1.xsc.topn) - v(INPS) + v(INNS)
let vdev = abs((v(SUMP) + v(SUMN))/2 - v(VCMI))

* last cycle: phase 2 from 5 T + th + 10 ns, PH2E falls at 6 T - 18 ns, less toff
let tper = 1953.1e-9
let toff = 20e-9
let tsw = 6*tper + 3e-6
let fullscale = 0.5
let tstart = 5*tper + tper/2 + 9e-9 - toff
let tend = 6*tper - 18e-9 - toff
let tfinal = tend + 3e-6
let tsample = 5*tper + tper/2 - 18e-9 - toff
meas tran xstart find vx at=$&tstart
meas tran xend find vx at=$&tend
meas tran xfinal find vx at=$&tfinal
meas tran errsample find verr at=$&tsample
meas tran cmdev max vdev from=$&tstart to=$&tend

* slew as the mean slope from 10 % to 90 % of the largest step, which is a
* lower bound of the slew rate when the step settles without slewing
let x10 = xstart + 0.1*(xfinal - xstart)
let x90 = xstart + 0.9*(xfinal - xstart)
meas tran t10 when vx=$&x10 cross=1 td=$&tstart
meas tran t90 when vx=$&x90 cross=1 td=$&tstart
let slew_v_per_us = 0.8*abs(xfinal - xstart)/(t90 - t10)/1e6

let error_pct = 100*abs(xend - xfinal)/abs(xfinal - xstart)
let vcmi_dev_mv = 1000*cmdev

* Sampling error over the sweep, then the CAL short, each over full scale.
* Sample j follows D of cycle j - 1, which is 1 for even j - 1. The error is
* measured as a difference, because meas keeps six digits. Every measure
* starts from 1e9, so one that finds no value is counted, not reused.
let sample_err_pct = 100*abs(errsample)/fullscale
let worst = -1
let worst_inp = 0.85
let cal_err_pct = 0
let cal_worst = 0
let missed = 0
let j = 0
while j < 44
  let ts = tsw + j*tper + tper/2 - 18e-9 - toff
  let es = 1e9
  let cs = 1e9
  let inp = 1e9
  meas tran es find verr at=$&ts
  meas tran cs find vcs at=$&ts
  meas tran inp find v(INPS) at=$&ts
  if abs(es) > 1e8 | abs(cs) > 1e8 | abs(inp) > 1e8
    let missed = missed + 1
  end
  if j < 42
    let err = 100*abs(es)/fullscale
    echo "sweep sample $&j: INP $&inp V, error $&err %"
    if err > sample_err_pct
      let sample_err_pct = err
      let worst = j
      let worst_inp = inp
    end
  else
    let err = 100*abs(cs)/fullscale
    echo "CAL sample $&j: error $&err %"
    if err > cal_err_pct
      let cal_err_pct = err
      let cal_worst = j
    end
  end
  let j = j + 1
end

echo "error_pct = $&error_pct"
if missed = 0
  echo "sample_err_pct = $&sample_err_pct"
  echo "cal_err_pct = $&cal_err_pct"
else
  echo "settle: $&missed sweep samples found no value, so no sampling error is given"
end
echo "vcmi_dev_mv = $&vcmi_dev_mv"
echo "slew_v_per_us = $&slew_v_per_us"

let worst_inn = 1.2 - worst_inp
if worst >= 0 & worst - 2*floor(worst/2) = 1
  echo "worst sample: INP $&worst_inp V, INN $&worst_inn V, P plate from VREFP (D 1)"
else
  echo "worst sample: INP $&worst_inp V, INN $&worst_inn V, P plate from VREFN (D 0)"
end
if cal_worst = 43
  echo "worst CAL short: P plate from VREFP (D 1)"
else
  echo "worst CAL short: P plate from VREFN (D 0)"
end

* waveform for the datasheet plot
wrdata settle_wave.txt vx
.endc

.end
