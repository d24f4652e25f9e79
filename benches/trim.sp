* ------------------------------------------------------------------------------
* trim.sp    offset trim step, sign and binary weights on int1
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
* controls
* ------------------------------------------------------------------------------

* Inputs shorted by CAL throughout, RSTI for cycles 0 to 2. D alternates from
* cycle 3 on, so the DAC cancels over each pair of cycles. CMC starts from its
* replica level at the release, so the first state can follow at cycle 5.
VCAL   CALS 0 {vdd}
RCAL   CALS CAL 1k
VRST   RSTS 0 PWL(0 {vdd} {3*tper+30n-toff} {vdd} {3*tper+32n-toff} 0)
RRST   RSTS RSTI 1k
VD     DS 0 PULSE({vdd} 0 {4*tper+th-5n-toff} 2n 2n {tper-2n} {2*tper})
VDB    DBS 0 PULSE(0 {vdd} {4*tper+th-5n-toff} 2n 2n {tper-2n} {2*tper})
RD     DS D 1k
RDB    DBS DB 1k
VIN0   IN0 0 0.6
RINP   IN0 INP 1k
RINN   IN0 INN 1k

* Trim states of two cycles each from cycle 5, set early in phase 1 as the
* logic does on CLKD: code 32, code 63, each TMAG bit alone with TSIGN 0 and
* with TSIGN 1, code 32 again and code 0. Code 0 comes last because the input
* common mode is still settling from the reset for the first few states.
VTS    TSS 0 PWL(0 0 {21*tper+30n-toff} 0 {21*tper+32n-toff} {vdd}
+      {33*tper+30n-toff} {vdd} {33*tper+32n-toff} 0
+      {35*tper+30n-toff} 0 {35*tper+32n-toff} {vdd})
VTM0   TM0S 0 PWL(0 0 {7*tper+30n-toff} 0 {7*tper+32n-toff} {vdd}
+      {11*tper+30n-toff} {vdd} {11*tper+32n-toff} 0
+      {21*tper+30n-toff} 0 {21*tper+32n-toff} {vdd}
+      {23*tper+30n-toff} {vdd} {23*tper+32n-toff} 0)
VTM1   TM1S 0 PWL(0 0 {7*tper+30n-toff} 0 {7*tper+32n-toff} {vdd}
+      {9*tper+30n-toff} {vdd} {9*tper+32n-toff} 0
+      {11*tper+30n-toff} 0 {11*tper+32n-toff} {vdd}
+      {13*tper+30n-toff} {vdd} {13*tper+32n-toff} 0
+      {23*tper+30n-toff} 0 {23*tper+32n-toff} {vdd}
+      {25*tper+30n-toff} {vdd} {25*tper+32n-toff} 0)
VTM2   TM2S 0 PWL(0 0 {7*tper+30n-toff} 0 {7*tper+32n-toff} {vdd}
+      {9*tper+30n-toff} {vdd} {9*tper+32n-toff} 0
+      {13*tper+30n-toff} 0 {13*tper+32n-toff} {vdd}
+      {15*tper+30n-toff} {vdd} {15*tper+32n-toff} 0
+      {25*tper+30n-toff} 0 {25*tper+32n-toff} {vdd}
+      {27*tper+30n-toff} {vdd} {27*tper+32n-toff} 0)
VTM3   TM3S 0 PWL(0 0 {7*tper+30n-toff} 0 {7*tper+32n-toff} {vdd}
+      {9*tper+30n-toff} {vdd} {9*tper+32n-toff} 0
+      {15*tper+30n-toff} 0 {15*tper+32n-toff} {vdd}
+      {17*tper+30n-toff} {vdd} {17*tper+32n-toff} 0
+      {27*tper+30n-toff} 0 {27*tper+32n-toff} {vdd}
+      {29*tper+30n-toff} {vdd} {29*tper+32n-toff} 0)
VTM4   TM4S 0 PWL(0 0 {7*tper+30n-toff} 0 {7*tper+32n-toff} {vdd}
+      {9*tper+30n-toff} {vdd} {9*tper+32n-toff} 0
+      {17*tper+30n-toff} 0 {17*tper+32n-toff} {vdd}
+      {19*tper+30n-toff} {vdd} {19*tper+32n-toff} 0
+      {29*tper+30n-toff} 0 {29*tper+32n-toff} {vdd}
+      {31*tper+30n-toff} {vdd} {31*tper+32n-toff} 0)
VTM5   TM5S 0 PWL(0 0 {19*tper+30n-toff} 0 {19*tper+32n-toff} {vdd}
+      {21*tper+30n-toff} {vdd} {21*tper+32n-toff} 0
+      {31*tper+30n-toff} 0 {31*tper+32n-toff} {vdd}
+      {33*tper+30n-toff} {vdd} {33*tper+32n-toff} 0
+      {35*tper+30n-toff} 0 {35*tper+32n-toff} {vdd})
RTS    TSS TSIGN 1k
RTM0   TM0S TMAG0 1k
RTM1   TM1S TMAG1 1k
RTM2   TM2S TMAG2 1k
RTM3   TM3S TMAG3 1k
RTM4   TM4S TMAG4 1k
RTM5   TM5S TMAG5 1k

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
.tran 1n {38*tper-toff} 0 5n
.save v(OUTP) v(OUTN) v(SUMP) v(SUMN) v(VREFP) v(VREFN)

.control
set num_threads=1
run
rusage time
let vx = v(OUTP) - v(OUTN)
let vcm = (v(SUMP) + v(SUMN))/2
let tper = 1953.1e-9
let th = tper/2
let toff = 20e-9

* x1 at the end of phase 1 of cycles 5 to 37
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
let tx = 16*tper + th - 25e-9 - toff
meas tran x16 find vx at=$&tx
let tx = 17*tper + th - 25e-9 - toff
meas tran x17 find vx at=$&tx
let tx = 18*tper + th - 25e-9 - toff
meas tran x18 find vx at=$&tx
let tx = 19*tper + th - 25e-9 - toff
meas tran x19 find vx at=$&tx
let tx = 20*tper + th - 25e-9 - toff
meas tran x20 find vx at=$&tx
let tx = 21*tper + th - 25e-9 - toff
meas tran x21 find vx at=$&tx
let tx = 22*tper + th - 25e-9 - toff
meas tran x22 find vx at=$&tx
let tx = 23*tper + th - 25e-9 - toff
meas tran x23 find vx at=$&tx
let tx = 24*tper + th - 25e-9 - toff
meas tran x24 find vx at=$&tx
let tx = 25*tper + th - 25e-9 - toff
meas tran x25 find vx at=$&tx
let tx = 26*tper + th - 25e-9 - toff
meas tran x26 find vx at=$&tx
let tx = 27*tper + th - 25e-9 - toff
meas tran x27 find vx at=$&tx
let tx = 28*tper + th - 25e-9 - toff
meas tran x28 find vx at=$&tx
let tx = 29*tper + th - 25e-9 - toff
meas tran x29 find vx at=$&tx
let tx = 30*tper + th - 25e-9 - toff
meas tran x30 find vx at=$&tx
let tx = 31*tper + th - 25e-9 - toff
meas tran x31 find vx at=$&tx
let tx = 32*tper + th - 25e-9 - toff
meas tran x32 find vx at=$&tx
let tx = 33*tper + th - 25e-9 - toff
meas tran x33 find vx at=$&tx
let tx = 34*tper + th - 25e-9 - toff
meas tran x34 find vx at=$&tx
let tx = 35*tper + th - 25e-9 - toff
meas tran x35 find vx at=$&tx
let tx = 36*tper + th - 25e-9 - toff
meas tran x36 find vx at=$&tx
let tx = 37*tper + th - 25e-9 - toff
meas tran x37 find vx at=$&tx
let tx = 3*tper + th - 25e-9 - toff
meas tran vref find v(VREFP) at=$&tx
meas tran vrefn find v(VREFN) at=$&tx
let vref = vref - vrefn

* OTA input common mode at the end of phase 2, code 32 and code 0
let tx = 34*tper - 25e-9 - toff
meas tran cm32 find vcm at=$&tx
let tx = 36*tper - 25e-9 - toff
meas tran cm0 find vcm at=$&tx

* gain from the DAC steps of every pair, trim from the change over each pair
let a1 = ((x7 - 2*x6 + x5) + (x9 - 2*x8 + x7) + (x11 - 2*x10 + x9) + (x13 - 2*x12 + x11) + (x15 - 2*x14 + x13)
+ + (x17 - 2*x16 + x15) + (x19 - 2*x18 + x17) + (x21 - 2*x20 + x19) + (x23 - 2*x22 + x21) + (x25 - 2*x24 + x23)
+ + (x27 - 2*x26 + x25) + (x29 - 2*x28 + x27) + (x31 - 2*x30 + x29) + (x33 - 2*x32 + x31) + (x35 - 2*x34 + x33) + (x37 - 2*x36 + x35))/(16*2*vref)
let u0 = (x7 - x5)/(2*a1)
let u1 = (x9 - x7)/(2*a1)
let u2 = (x11 - x9)/(2*a1)
let u3 = (x13 - x11)/(2*a1)
let u4 = (x15 - x13)/(2*a1)
let u5 = (x17 - x15)/(2*a1)
let u6 = (x19 - x17)/(2*a1)
let u7 = (x21 - x19)/(2*a1)
let u8 = (x23 - x21)/(2*a1)
let u9 = (x25 - x23)/(2*a1)
let u10 = (x27 - x25)/(2*a1)
let u11 = (x29 - x27)/(2*a1)
let u12 = (x31 - x29)/(2*a1)
let u13 = (x33 - x31)/(2*a1)
let u14 = (x35 - x33)/(2*a1)
let u15 = (x37 - x35)/(2*a1)
let uref = (u0 + u14)/2
let t0 = 1000*(u15 - uref)
let t63 = 1000*(u1 - uref)
let step_mv = (t63 - t0)/63
let w0p_mv = 1000*(u2 - uref)
let w1p_mv = 1000*(u3 - uref)
let w2p_mv = 1000*(u4 - uref)
let w3p_mv = 1000*(u5 - uref)
let w4p_mv = 1000*(u6 - uref)
let w5p_mv = 1000*(u7 - uref)
let w0n_mv = 1000*(u8 - uref)
let w1n_mv = 1000*(u9 - uref)
let w2n_mv = 1000*(u10 - uref)
let w3n_mv = 1000*(u11 - uref)
let w4n_mv = 1000*(u12 - uref)
let w5n_mv = 1000*(u13 - uref)
let e0p = abs(w0p_mv - 1*step_mv)/abs(step_mv)
let e0n = abs(w0n_mv + 1*step_mv)/abs(step_mv)
let e1p = abs(w1p_mv - 2*step_mv)/abs(step_mv)
let e1n = abs(w1n_mv + 2*step_mv)/abs(step_mv)
let e2p = abs(w2p_mv - 4*step_mv)/abs(step_mv)
let e2n = abs(w2n_mv + 4*step_mv)/abs(step_mv)
let e3p = abs(w3p_mv - 8*step_mv)/abs(step_mv)
let e3n = abs(w3n_mv + 8*step_mv)/abs(step_mv)
let e4p = abs(w4p_mv - 16*step_mv)/abs(step_mv)
let e4n = abs(w4n_mv + 16*step_mv)/abs(step_mv)
let e5p = abs(w5p_mv - 32*step_mv)/abs(step_mv)
let e5n = abs(w5n_mv + 32*step_mv)/abs(step_mv)
compose werr values $&e0p $&e0n $&e1p $&e1n $&e2p $&e2n $&e3p $&e3n $&e4p $&e4n $&e5p $&e5n
let weight_err_lsb = vecmax(werr)
let vcmi_shift_mv = 1000*abs(cm0 - cm32)
let vcmi_mv = 1000*cm32
let offset_mv = -1000*uref
echo "step_mv = $&step_mv"
echo "weight_err_lsb = $&weight_err_lsb"
echo "w0p_mv = $&w0p_mv"
echo "w1p_mv = $&w1p_mv"
echo "w2p_mv = $&w2p_mv"
echo "w3p_mv = $&w3p_mv"
echo "w4p_mv = $&w4p_mv"
echo "w5p_mv = $&w5p_mv"
echo "w0n_mv = $&w0n_mv"
echo "w1n_mv = $&w1n_mv"
echo "w2n_mv = $&w2n_mv"
echo "w3n_mv = $&w3n_mv"
echo "w4n_mv = $&w4n_mv"
echo "w5n_mv = $&w5n_mv"
echo "vcmi_shift_mv = $&vcmi_shift_mv"
echo "vcmi_mv = $&vcmi_mv"
echo "a1 = $&a1"
echo "offset_mv = $&offset_mv"
.endc

.end
