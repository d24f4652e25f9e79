* ------------------------------------------------------------------------------
* offset.sp    input-referred offset of int1 at code 32
* ------------------------------------------------------------------------------

.include ../circuit/int1.spice
.include ../circuit/trim.spice
.include ../circuit/int2.spice
.include ../circuit/summer.spice
.include ../circuit/bias.spice
.include ../circuit/ladder.spice

.param tper=1953.1n th={tper/2} toff=20n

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
* phases 8 ns ahead, 2 ns edges, 50 ohm). Every event is moved toff earlier,
* so the operating point is found in phase 1.
VP1    P1S 0 PULSE(0 {vdd} {10n-toff} 2n 2n {th-22n} {tper})
VP1B   P1BS 0 PULSE({vdd} 0 {10n-toff} 2n 2n {th-22n} {tper})
VP1E   P1ES 0 PULSE(0 {vdd} {10n-toff} 2n 2n {th-30n} {tper})
VP1EB  P1EBS 0 PULSE({vdd} 0 {10n-toff} 2n 2n {th-30n} {tper})
VP2    P2S 0 PULSE(0 {vdd} {th+10n-toff} 2n 2n {th-22n} {tper})
VP2B   P2BS 0 PULSE({vdd} 0 {th+10n-toff} 2n 2n {th-22n} {tper})
VP2E   P2ES 0 PULSE(0 {vdd} {th+10n-toff} 2n 2n {th-30n} {tper})
VP2EB  P2EBS 0 PULSE({vdd} 0 {th+10n-toff} 2n 2n {th-30n} {tper})
RP1    P1S PH1 50
RP1B   P1BS PH1B 50
RP1E   P1ES PH1E 50
RP1EB  P1EBS PH1EB 50
RP2    P2S PH2 50
RP2B   P2BS PH2B 50
RP2E   P2ES PH2E 50
RP2EB  P2EBS PH2EB 50

* ------------------------------------------------------------------------------
* controls and input
* ------------------------------------------------------------------------------

* RSTI for cycles 0 to 2, CAL for cycles 0 to 10, both released early in
* phase 1 as the logic does on CLKD. D alternates from cycle 4 on, so the DAC
* cancels over each pair of cycles and x1 drifts by the offset alone.
VRST   RSTS 0 PWL(0 {vdd} {3*tper+30n-toff} {vdd} {3*tper+32n-toff} 0)
RRST   RSTS RSTI 1k
VCAL   CALS 0 PWL(0 {vdd} {11*tper+30n-toff} {vdd} {11*tper+32n-toff} 0)
RCAL   CALS CAL 1k
VD     DS 0 PULSE({vdd} 0 {4*tper+th-5n-toff} 2n 2n {tper-2n} {2*tper})
VDB    DBS 0 PULSE(0 {vdd} {4*tper+th-5n-toff} 2n 2n {tper-2n} {2*tper})
RD     DS D 1k
RDB    DBS DB 1k

* known input of +4 mV, sampled once CAL is released
VINP   INPS 0 0.602
VINN   INNS 0 0.598
RINP   INPS INP 1k
RINN   INNS INN 1k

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
.tran 1n {15*tper+th-toff} 0 5n
.save v(OUTP) v(OUTN) v(VREFP) v(VREFN)

.control
set num_threads=1
run
rusage time
let vx = v(OUTP) - v(OUTN)
let tper = 1953.1e-9
let th = tper/2
let toff = 20e-9

* x1 at the end of phase 1 of cycles 5 to 15
let tx = 5*tper + th - 25e-9 - toff
meas tran x5 find vx at=$&tx
let tx = 6*tper + th - 25e-9 - toff
meas tran x6 find vx at=$&tx
let tx = 7*tper + th - 25e-9 - toff
meas tran x7 find vx at=$&tx
let tx = 8*tper + th - 25e-9 - toff
meas tran x8 find vx at=$&tx
let tx = 9*tper + th - 25e-9 - toff
meas tran x9 find vx at=$&tx
let tx = 10*tper + th - 25e-9 - toff
meas tran x10 find vx at=$&tx
let tx = 11*tper + th - 25e-9 - toff
meas tran x11 find vx at=$&tx
let tx = 12*tper + th - 25e-9 - toff
meas tran x12 find vx at=$&tx
let tx = 13*tper + th - 25e-9 - toff
meas tran x13 find vx at=$&tx
let tx = 14*tper + th - 25e-9 - toff
meas tran x14 find vx at=$&tx
let tx = 15*tper + th - 25e-9 - toff
meas tran x15 find vx at=$&tx
let tx = 3*tper + th - 25e-9 - toff
meas tran vrefp find v(VREFP) at=$&tx
meas tran vrefn find v(VREFN) at=$&tx
let vref = vrefp - vrefn

* gain from the DAC steps, input from the drift over whole pairs
* x11 is still a CAL state, because the first input sample of cycle 11 is
* integrated in its phase 2 and shows in x12.
let a1 = ((x7 - 2*x6 + x5) + (x9 - 2*x8 + x7) + (x11 - 2*x10 + x9) + (x13 - 2*x12 + x11)
+ + (x15 - 2*x14 + x13))/(5*2*vref)
let ucal = (x11 - x5)/(6*a1)
let uin = (x15 - x11)/(4*a1)

* offset as the input that cancels it, the sign of the trim t(c)
let offset_mv = -1000*ucal
let known_mv = 1000*(uin - ucal)
echo "offset_mv = $&offset_mv"
echo "known_mv = $&known_mv"
echo "a1 = $&a1"
.endc

.end
