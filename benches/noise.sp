* ------------------------------------------------------------------------------
* noise.sp    first integrator noise in its integrating phase
* ------------------------------------------------------------------------------

.include ../circuit/ota1.spice
.include ../circuit/int1_sc.spice
.include ../circuit/trim.spice
.include ../circuit/summer.spice
.include ../circuit/ladder.spice
.include ../circuit/bias.spice

* tsign and tmag5 select code 32 or the full trim (code 0, 32 units)
.param tsign=0 tmag5=0

* Charge probe weights, each capacitance over Cs1 of its side. The estimate
* sets them from the netlist, and the defaults are the schematic's at tt.
.param ktp0=0 ktp1=0 ktp2=0 ktp3=0 ktp4=0 ktp5=0
.param ktn0=0 ktn1=0 ktn2=0 ktn3=0 ktn4=0 ktn5=0
.param kwp=0.004 kwn=0.004 kwtp=0.008 kwtn=0.008

* ------------------------------------------------------------------------------
* supplies, references and bias
* ------------------------------------------------------------------------------

VDD    VDD 0 {vdd}
VSS    VSS 0 0
VRP    RP 0 0.85
RRP    RP VREFP 10 noisy=0
CRP    VREFP 0 100n
VRN    RN 0 0.35
RRN    RN VREFN 10 noisy=0
CRN    VREFN 0 100n

* ladder on the bench reference
XLAD   VSS VREFP VREFN VCM VCMI VTP VTN ladder

* bias block on its own supply, IB2 into a copy of the ota2 bias diode
VDDB   VDDB 0 {vdd}
XBIAS  VDDB VSS IB IB2 bias
XMIB2  IB2 IB2 VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u
XCW7   IB   VSS cparasitic c=20f
XCW8   IB2  VSS cparasitic c=20f

* ------------------------------------------------------------------------------
* phase 2 held, controls static
* ------------------------------------------------------------------------------

VHI    HI 0 {vdd}
VLO    LO 0 0
RP1    LO PH1 50 noisy=0
RP1E   LO PH1E 50 noisy=0
RP1B   HI PH1B 50 noisy=0
RP1EB  HI PH1EB 50 noisy=0
RP2    HI PH2 50 noisy=0
RP2E   HI PH2E 50 noisy=0
RP2B   LO PH2B 50 noisy=0
RP2EB  LO PH2EB 50 noisy=0
VTS    TS 0 {tsign*vdd}
VT5    T5 0 {tmag5*vdd}
RD     HI D 1k noisy=0
RDB    LO DB 1k noisy=0
RCAL   LO CAL 1k noisy=0
RRST   LO RSTI 1k noisy=0
RTS    TS TSIGN 1k noisy=0
RTM0   LO TMAG0 1k noisy=0
RTM1   LO TMAG1 1k noisy=0
RTM2   LO TMAG2 1k noisy=0
RTM3   LO TMAG3 1k noisy=0
RTM4   LO TMAG4 1k noisy=0
RTM5   T5 TMAG5 1k noisy=0

VIN0   IN0 0 0.6
RINP   IN0 INP 1k noisy=0
RINN   IN0 INN 1k noisy=0

* ------------------------------------------------------------------------------
* first integrator with trim, summer and second-stage loads
* ------------------------------------------------------------------------------

* VPRB in series with the OTA's positive input refers the noise to the OTA input
XOTA   VDD VSS SUMNO SUMP OUTP OUTN CMC CMB IB ota1
VPRB   SUMNO SUMN DC 0 AC 1
XSC    VDD VSS INP INN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN CMC CMB
+      PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB D DB CAL RSTI int1_sc
XT     VDD VSS SUMP SUMN VCM VCMI VTP VTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+      TSIGN TMAG0 TMAG1 TMAG2 TMAG3 TMAG4 TMAG5 trim
XSUM   VDD VSS INP INN OUTP OUTN VCM VCM VCM PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB YP YN summer
XCYP   YP VSS cap_cmim w=2.58u l=2.58u $ comparator input
XCYN   YN VSS cap_cmim w=2.58u l=2.58u

XCW1   SUMP VSS cparasitic c=15f
XCW2   SUMN VSS cparasitic c=15f
XCW3   OUTP VSS cparasitic c=40f
XCW4   OUTN VSS cparasitic c=40f
XCW5   CMC  VSS cparasitic c=5f
XCW6   CMB  VSS cparasitic c=5f

* second integrator input, off in phase 2: its gate and Cs2 stand in
XL2P   OUTP PH1 L2P VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2PP  OUTP PH1B L2P VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC2P   VCMI L2P cap_cmim w=12.86u l=12.86u
XL2N   OUTN PH1 L2N VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2NP  OUTN PH1B L2N VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC2N   VCMI L2N cap_cmim w=12.86u l=12.86u

* Charge that leaves the summing nodes at the end of phase 2, over Cs1, P
* minus N. The B source drives only its own node, so it loads nothing.
BQ     Q 0 V = v(xsc.topp,xsc.botp) + kwp*v(xsc.topp) + kwtp*v(xt.topp)
+      + ktp0*v(xt.utp0,xt.ubp0) + ktp1*v(xt.utp1,xt.ubp1) + ktp2*v(xt.utp2,xt.ubp2)
+      + ktp3*v(xt.utp3,xt.ubp3) + ktp4*v(xt.utp4,xt.ubp4) + ktp5*v(xt.utp5,xt.ubp5)
+      - v(xsc.topn,xsc.botn) - kwn*v(xsc.topn) - kwtn*v(xt.topn)
+      - ktn0*v(xt.utn0,xt.ubn0) - ktn1*v(xt.utn1,xt.ubn1) - ktn2*v(xt.utn2,xt.ubn2)
+      - ktn3*v(xt.utn3,xt.ubn3) - ktn4*v(xt.utn4,xt.ubn4) - ktn5*v(xt.utn5,xt.ubn5)
RQ     Q 0 1meg noisy=0

* DC-setting fixtures on nodes that only switching defines, open above 1 mHz
LSP    SUMP VCMI 1e15
LSN    SUMN VCMI 1e15
LCMC   CMC CMCS 1e15
VCMC   CMCS 0 0.4
L2P    L2P VCM 1e15
L2N    L2N VCM 1e15

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

.control
* CMC at the level the switched-capacitor CMFB settles to
set lo = 0.2
set hi = 0.8
repeat 26
  let mid = ($lo + $hi)/2
  alter vcmc dc = $&mid
  op
  let excess = (v(outp) + v(outn))/2 - v(vcm) - (mid - v(cmb))
  if excess > 0
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
  destroy
end
noise v(q) vprb dec 20 1 10g
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_spectrum.txt onoise_spectrum
.endc

.end
