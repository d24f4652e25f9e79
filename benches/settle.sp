* ------------------------------------------------------------------------------
* settle.sp    first integrator settling and input sampling
* ------------------------------------------------------------------------------

.include ../circuit/int1.spice
.include ../circuit/trim.spice
.include ../circuit/int2.spice
.include ../circuit/summer.spice

.param tper=1953.1n th={tper/2} tstretch=3u toff=20n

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

* ladder taps from bench sources with the reference pin impedance
VCM0   CM0 0 0.6
RCM    CM0 VCM 10
CCM    VCM 0 100n
VCI0   CI0 0 0.4
RCI    CI0 VCMI 10
CCI    VCMI 0 100n
VTP0   TP0 0 0.6225
RTP    TP0 VTP 10
CTP    VTP 0 100n
VTN0   TN0 0 0.5775
RTN    TN0 VTN 10
CTN    VTN 0 100n

IB     VDD IB 10u
IB2    VDD IB2 5u

* ------------------------------------------------------------------------------
* phases
* ------------------------------------------------------------------------------

* The clock generator is replaced by sources with its timing (20 ns gap, early
* phases 8 ns ahead, 2 ns edges, 50 ohm). Phase 2 of the sixth cycle is held
* for tstretch more, so the settled value is seen in the same run. Every event
* is moved toff earlier, so the operating point is found in phase 1.
VP1    P1S 0 PULSE(0 {vdd} {10n-toff} 2n 2n {th-22n} {tper} 6)
VP1B   P1BS 0 PULSE({vdd} 0 {10n-toff} 2n 2n {th-22n} {tper} 6)
VP1E   P1ES 0 PULSE(0 {vdd} {10n-toff} 2n 2n {th-30n} {tper} 6)
VP1EB  P1EBS 0 PULSE({vdd} 0 {10n-toff} 2n 2n {th-30n} {tper} 6)
VP2    P2A 0 PULSE(0 {vdd} {th+10n-toff} 2n 2n {th-22n} {tper} 5)
VP2X   P2S P2A PULSE(0 {vdd} {5*tper+th+10n-toff} 2n 2n {th-22n+tstretch} 1 1)
VP2B   P2BA 0 PULSE({vdd} 0 {th+10n-toff} 2n 2n {th-22n} {tper} 5)
VP2BX  P2BS P2BA PULSE(0 {-vdd} {5*tper+th+10n-toff} 2n 2n {th-22n+tstretch} 1 1)
VP2E   P2EA 0 PULSE(0 {vdd} {th+10n-toff} 2n 2n {th-30n} {tper} 5)
VP2EX  P2ES P2EA PULSE(0 {vdd} {5*tper+th+10n-toff} 2n 2n {th-30n+tstretch} 1 1)
VP2EB  P2EBA 0 PULSE({vdd} 0 {th+10n-toff} 2n 2n {th-30n} {tper} 5)
VP2EBX P2EBS P2EBA PULSE(0 {-vdd} {5*tper+th+10n-toff} 2n 2n {th-30n+tstretch} 1 1)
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

* Cycles 0 to 2 reset, cycle 3 takes x1 to -0.25 V, cycle 4 leaves Cs1 at
* VREFN on the P side, and cycle 5 samples the largest input and takes the
* largest DAC step (INP 0.85 V on a plate at 0.35 V, D = 0).
VINP   INPS 0 PWL(0 0.6 {3*tper+th+100n-toff} 0.6 {3*tper+th+102n-toff} 0.35
+                {4*tper+th+100n-toff} 0.35 {4*tper+th+102n-toff} 0.85)
VINN   INNS 0 PWL(0 0.6 {3*tper+th+100n-toff} 0.6 {3*tper+th+102n-toff} 0.85
+                {4*tper+th+100n-toff} 0.85 {4*tper+th+102n-toff} 0.35)
RINP   INPS INP 1k
RINN   INNS INN 1k

* comparator outputs change in the gap before phase 2
VD     DS 0 PWL(0 {vdd} {4*tper+th-5n-toff} {vdd} {4*tper+th-3n-toff} 0)
VDB    DBS 0 PWL(0 0 {4*tper+th-5n-toff} 0 {4*tper+th-3n-toff} {vdd})
RD     DS D 1k
RDB    DBS DB 1k

* RSTI is released early in phase 1, as the logic does on CLKD
VRST   RSTS 0 PWL(0 {vdd} {3*tper+30n-toff} {vdd} {3*tper+32n-toff} 0)
RRST   RSTS RSTI 1k
VCAL   CALS 0 0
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
.tran 1n {6*tper+tstretch-toff} 0 2n
.save v(OUTP) v(OUTN) v(SUMP) v(SUMN) v(VCMI) v(INPS) v(INNS)
+ v(x1.xsc.botp) v(x1.xsc.botn) v(x1.xsc.topp) v(x1.xsc.topn)

.control
set num_threads=1
run
rusage time
let vx = v(OUTP) - v(OUTN)
let vcs = v(x1.xsc.botp) - v(x1.xsc.topp) - v(x1.xsc.botn) + v(x1.xsc.topn)
let vin = v(INPS) - v(INNS)
let vdev = abs((v(SUMP) + v(SUMN))/2 - v(VCMI))

* last cycle: phase 2 from 5 T + th + 10 ns, PH2E falls at 6 T - 18 ns, less toff
let tper = 1953.1e-9
let toff = 20e-9
let tstart = 5*tper + tper/2 + 9e-9 - toff
let tend = 6*tper - 18e-9 - toff
let tfinal = tend + 3e-6
let tsample = 5*tper + tper/2 - 18e-9 - toff
meas tran xstart find vx at=$&tstart
meas tran xend find vx at=$&tend
meas tran xfinal find vx at=$&tfinal
meas tran cssample find vcs at=$&tsample
meas tran insample find vin at=$&tsample
meas tran cmdev max vdev from=$&tstart to=$&tend

* slew as the mean slope from 10 % to 90 % of the largest step, which is a
* lower bound of the slew rate when the step settles without slewing
let x10 = xstart + 0.1*(xfinal - xstart)
let x90 = xstart + 0.9*(xfinal - xstart)
meas tran t10 when vx=$&x10 cross=1 td=$&tstart
meas tran t90 when vx=$&x90 cross=1 td=$&tstart
let slew_v_per_us = 0.8*abs(xfinal - xstart)/(t90 - t10)/1e6

let error_pct = 100*abs(xend - xfinal)/abs(xfinal - xstart)
let sample_err_pct = 100*abs(cssample - insample)/abs(insample)
let vcmi_dev_mv = 1000*cmdev
echo "error_pct = $&error_pct"
echo "sample_err_pct = $&sample_err_pct"
echo "vcmi_dev_mv = $&vcmi_dev_mv"
echo "slew_v_per_us = $&slew_v_per_us"

* waveform of the last cycle for the datasheet plot
wrdata settle_wave.txt vx
.endc

.end
