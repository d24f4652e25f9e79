* ------------------------------------------------------------------------------
* ota1.sp    first OTA loop gains, integrating and hold phases
* ------------------------------------------------------------------------------

.include ../circuit/ota1.spice
.include ../circuit/int1_sc.spice
.include ../circuit/trim.spice
.include ../circuit/bias.spice
.include ../circuit/ladder.spice

* h1 = 1 holds phase 1 (hold), h1 = 0 holds phase 2 (integrating)
.param h1=0

* ------------------------------------------------------------------------------
* supplies, references and bias
* ------------------------------------------------------------------------------

VDDA   VDDA 0 {vdd}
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

* bias block on its own supply, IB2 into a copy of the ota2 bias diode
VDDB   VDDB 0 {vdd}
XBIAS  VDDB VSS IB IB2 bias
XMIB2  IB2 IB2 VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u
XCW7   IB   VSS cparasitic c=20f
XCW8   IB2  VSS cparasitic c=20f

* ------------------------------------------------------------------------------
* static phases and controls
* ------------------------------------------------------------------------------

VP1    P1S 0 {h1*vdd}
VP1B   P1BS 0 {(1-h1)*vdd}
VP2    P2S 0 {(1-h1)*vdd}
VP2B   P2BS 0 {h1*vdd}
RP1    P1S PH1 50
RP1E   P1S PH1E 50
RP1B   P1BS PH1B 50
RP1EB  P1BS PH1EB 50
RP2    P2S PH2 50
RP2E   P2S PH2E 50
RP2B   P2BS PH2B 50
RP2EB  P2BS PH2EB 50

VHI    HI 0 {vdd}
VLO    LO 0 0
RD     HI D 1k
RDB    LO DB 1k
RCAL   LO CAL 1k
RRST   LO RSTI 1k
RTS    LO TSIGN 1k
RTM0   LO TMAG0 1k
RTM1   LO TMAG1 1k
RTM2   LO TMAG2 1k
RTM3   LO TMAG3 1k
RTM4   LO TMAG4 1k
RTM5   LO TMAG5 1k

VIN0   IN0 0 0.6
RINP   IN0 INP 1k
RINN   IN0 INN 1k

* ------------------------------------------------------------------------------
* first integrator, opened at the OTA outputs
* ------------------------------------------------------------------------------

XOTA   VDDA VSS SUMN SUMP OAP OAN CMC CMB IB ota1
XSC    VDD VSS INP INN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN CMC CMB
+      PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB D DB CAL RSTI int1_sc
XT     VDD VSS SUMP SUMN VCM VCMI VTP VTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+      TSIGN TMAG0 TMAG1 TMAG2 TMAG3 TMAG4 TMAG5 trim

* wire loads of the int1 level
XCW1   SUMP VSS cparasitic c=15f
XCW2   SUMN VSS cparasitic c=15f
XCW3   OUTP VSS cparasitic c=40f
XCW4   OUTN VSS cparasitic c=40f
XCW5   CMC  VSS cparasitic c=5f
XCW6   CMB  VSS cparasitic c=5f

* loop break: series voltage and shunt current injection at each output
VIP    OUTP OAP DC 0 AC 0
VIN    OUTN OAN DC 0 AC 0
IIP    0 OUTP DC 0 AC 0
IIN    0 OUTN DC 0 AC 0

* DC-setting inductors on nodes that only switching defines, open above 1 mHz
LSP    SUMP VCMI 1e15
LSN    SUMN VCMI 1e15
LCMC   CMC CMCS 1e15
VCMC   CMCS 0 0.4

* Stand-ins for the second integrator input (Cs2 with its input gate, its top
* plate at VCMI in both phases) and the summer x1 branch (480 fF on a floating
* top plate that carries the other 550 fF of the summer). The real blocks are
* not used here because with static phases their floating plates leave the
* operating point undefined.
XL2P   OUTP PH1 L2P VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2PP  OUTP PH1B L2P VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2PT  L2PT PH1E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2PS  L2PT PH2E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2P   L2PT L2P cap_cmim w=12.86u l=12.86u
XL2PB  L2P PH2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2N   OUTN PH1 L2N VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2NP  OUTN PH1B L2N VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2NT  L2NT PH1E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2NS  L2NT PH2E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2N   L2NT L2N cap_cmim w=12.86u l=12.86u
XL2NB  L2N PH2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLSP   OUTP PH1 LSP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLSPP  OUTP PH1B LSP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCSP   LSP LSPT cap_cmim w=17.84u l=17.84u
XCSPR  VCM LSPT cap_cmim w=19.1u l=19.1u
XLSPB  LSP PH2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLSN   OUTN PH1 LSN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLSNP  OUTN PH1B LSN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCSN   LSN LSNT cap_cmim w=17.84u l=17.84u
XCSNR  VCM LSNT cap_cmim w=19.1u l=19.1u
XLSNB  LSN PH2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLSPR  LSPT PH2E VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLSNR  LSNT PH2E VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

* 1 Tohm from every node to ground gives the floating bottom plates of idle
* trim units a DC level, without which the operating point fails at -40 C.
.option rshunt=1e12

.control
set num_threads=1
let pi180 = 180/pi

foreach hold 0 1

  if $hold = 1
    alterparam h1=1
    reset
  end

  * CMC at the level the switched-capacitor CMFB settles to, by bisection
  alter vcmc dc = 0.3
  op
  let cmbx = v(cmb)
  set cmbs = "$&cmbx"
  destroy all
  setplot const
  let lox = $cmbs - 0.08
  let hix = $cmbs + 0.08
  set lo = "$&lox"
  set hi = "$&hix"
  repeat 24
    let mid = ($lo + $hi)/2
    alter vcmc dc = $&mid
    op
    let excess = (v(oap) + v(oan))/2 - v(vcm) - (mid - v(cmb))
    if excess > 0
      set lo = "$&mid"
    else
      set hi = "$&mid"
    end
    destroy
  end
  op
  let idd_ua = -1e6*i(vdda)
  let ocm_mv = 1000*((v(oap) + v(oan))/2 - v(vcm))
  let icm_mv = 1000*((v(sump) + v(sumn))/2 - v(vcmi))
  if $hold = 0
    echo "idd_ua = $&idd_ua"
    echo "out_cm_err_mv = $&ocm_mv"
  end

  foreach cmode 0 1
    if $cmode = 0
      set nphase = 180
    else
      set nphase = 0
    end

    * voltage injection
    alter iip acmag = 0
    alter iin acmag = 0
    alter vip acmag = 1
    alter vin acmag = 1
    alter vin acphase = $nphase
    ac dec 20 1 10g
    set pv = $curplot
    let tv = -v(oap)/v(outp)
    let adiff = (v(oap) - v(oan))/(v(sumn) - v(sump))

    * current injection
    alter vip acmag = 0
    alter vin acmag = 0
    alter iip acmag = 1
    alter iin acmag = 1
    alter iin acphase = $nphase
    ac dec 20 1 10g
    let io = i(vip)
    let ti = io/(1 - io)
    let tv = {$pv}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loopdb = db(loop)
    let loopph = pi180*cph(loop)
    meas ac fc when loopdb=0 fall=1
    meas ac phc find loopph at=$&fc
    let pm = 180 + phc

    if $cmode = 0
      if $hold = 0
        let gaindb = db({$pv}.adiff)
        meas ac gain1 find gaindb at=1
        echo "dc_gain_db = $&gain1"
        echo "pm_deg = $&pm"
        let ugf_mhz = fc/1e6
        echo "ugf_mhz = $&ugf_mhz"
      else
        echo "hold_pm_deg = $&pm"
      end
    else
      if $hold = 0
        echo "cm_pm_deg = $&pm"
      else
        echo "hold_cm_pm_deg = $&pm"
      end
    end
  end
end
.endc

.end
