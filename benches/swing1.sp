* ------------------------------------------------------------------------------
* swing1.sp    first OTA DC gain against output swing
* ------------------------------------------------------------------------------

.param swing_mv=200

.include ../circuit/bias.spice
.include ../circuit/ladder.spice
.include ../circuit/ota1.spice
.include ../circuit/int1_sc.spice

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
XLAD   VSS VREFP VREFN VCM VCMI VTP VTN ladder

* bias block on its own supply, IB2 into a copy of the ota2 bias diode
VDDB   VDDB 0 {vdd}
XBIAS  VDDB VSS IB IB2 bias
XMIB2  IB2 IB2 VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u

* ------------------------------------------------------------------------------
* phase 2 held, controls static
* ------------------------------------------------------------------------------

VHI    HI 0 {vdd}
VLO    LO 0 0
RP1    LO PH1 50
RP1E   LO PH1E 50
RP1B   HI PH1B 50
RP1EB  HI PH1EB 50
RP2    HI PH2 50
RP2E   HI PH2E 50
RP2B   LO PH2B 50
RP2EB  LO PH2EB 50
RD     HI D 1k
RDB    LO DB 1k
RCAL   LO CAL 1k
RRST   LO RSTI 1k

VIN0   IN0 0 0.6
RINP   IN0 INP 1k
RINN   IN0 INN 1k

* ------------------------------------------------------------------------------
* first integrator with its next-stage loads
* ------------------------------------------------------------------------------

XOTA   VDD VSS SUMN SUMP OUTP OUTN CMC CMB IB ota1
XSC    VDD VSS INP INN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN CMC CMB
+      PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB D DB CAL RSTI int1_sc

XCW1   SUMP VSS cparasitic c=15f
XCW2   SUMN VSS cparasitic c=15f
XCW3   OUTP VSS cparasitic c=40f
XCW4   OUTN VSS cparasitic c=40f
XCW5   CMC  VSS cparasitic c=5f
XCW6   CMB  VSS cparasitic c=5f

* second integrator input and summer x1 branch, as in the ota1 bench
XL2P   OUTP PH1 L2P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2PP  OUTP PH1B L2P VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2PT  L2PT PH1E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2PS  L2PT PH2E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2P   L2PT L2P cap_cmim w=12.86u l=12.86u
XL2PB  L2P PH2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2N   OUTN PH1 L2N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2NP  OUTN PH1B L2N VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2NT  L2NT PH1E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2NS  L2NT PH2E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2N   L2NT L2N cap_cmim w=12.86u l=12.86u
XL2NB  L2N PH2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLSP   OUTP PH1 LSP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLSPP  OUTP PH1B LSP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCSP   LSP LSPT cap_cmim w=12.6u l=12.6u
XCSPR  VCM LSPT cap_cmim w=14.09u l=14.09u
XLSPB  LSP PH2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLSN   OUTN PH1 LSN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLSNP  OUTN PH1B LSN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCSN   LSN LSNT cap_cmim w=12.6u l=12.6u
XCSNR  VCM LSNT cap_cmim w=14.09u l=14.09u
XLSNB  LSN PH2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLSPR  LSPT PH2E VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLSNR  LSNT PH2E VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* measurement fixture
* ------------------------------------------------------------------------------

* The differential output is held at v(TGT) by a servo of gain 20 that sets the
* input difference. It belongs to the fixture only, and the inductor and the
* 1 F capacitor keep it out of the 1 Hz analysis, where the OTA runs open loop.
* Its limit is a smooth tanh, because a hard clamp stopped the operating point
* at ss_cold.
VTGT   TGT 0 0
BSRV   SRV 0 V = 0.05*tanh(400*(v(TGT) - v(OUTP) + v(OUTN)))
LSRV   SRV SVD 1e15
CSVD   SVD 0 1

* inputs about VCMI through 1 kOhm, the AC drive rides on the servo level
BSP    SP0 0 V = v(VCMI) - v(SVD)/2
BSN    SN0 0 V = v(VCMI) + v(SVD)/2
VACP   SP1 SP0 DC 0 AC -0.5
VACN   SN1 SN0 DC 0 AC 0.5
RSP    SP1 SUMP 1k
RSN    SN1 SUMN 1k

* CMC from a DC level that the control block bisects
LCMC   CMC CMCS 1e15
VCMC   CMCS 0 0.4

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

.option rshunt=1e12
.csparam swing = {swing_mv}

.control
set num_threads=1
setplot const
let failed = 0

* table points in mV a side, then -S and +S
let sweep = vector(23)*25 - 250
let sweep[21] = -swing
let sweep[22] = swing
let gains = vector(23)

op
let cmbx = v(cmb)
set cmb0 = "$&cmbx"
destroy all
setplot const

echo "swing a side (mV)   gain (dB)   output CM error (mV)"
let index = 0
while index < 23
  let target = sweep[index]
  let level = 2e-3*target
  alter vtgt dc = $&level

  * CMC where the switched-capacitor CMFB settles, VCM + (CMC - CMB) at the output
  let lox = $cmb0 - 0.1
  let hix = $cmb0 + 0.1
  set lo = "$&lox"
  set hi = "$&hix"
  repeat 22
    let mid = ($lo + $hi)/2
    alter vcmc dc = $&mid
    op
    let excess = (v(outp) + v(outn))/2 - v(vcm) - (mid - v(cmb))
    if excess > 0
      set lo = "$&mid"
    else
      set hi = "$&mid"
    end
    destroy all
  end
  setplot const

  * operating point, then the open-loop gain at 1 Hz; the constants that
  * stand before each analysis are what a failed one leaves behind
  let mid = ($lo + $hi)/2
  alter vcmc dc = $&mid
  let side = 1e9
  let ocm = 1e9
  let settled = 1e9
  let gain = 1e9
  op
  let side = 500*(v(outp) - v(outn))
  let ocm = 1000*((v(outp) + v(outn))/2 - v(vcm))
  let settled = ocm - 1000*(mid - v(cmb))
  set reached = "$&side"
  set ocms = "$&ocm"
  set residue = "$&settled"
  destroy all
  setplot const
  ac lin 1 1 1
  let gain = db((v(outp) - v(outn))/(v(sumn) - v(sump)))
  set gdb = "$&gain"
  destroy all
  setplot const

  if abs($reached - target) > 1
    echo "servo missed $&target mV a side"
    let failed = 1
  end
  * The operating point tolerance leaves about 1 mV of scatter in the output
  * common mode, while a failed bisection lands 100 mV or more away.
  if abs($residue) > 5
    echo "CMC bisection missed at $&target mV a side"
    let failed = 1
  end
  if $gdb > 1e8
    let failed = 1
  end
  let gains[index] = $gdb
  if index < 21
    echo "$&target $gdb $ocms"
  end
  let index = index + 1
end

let worst = gains[21]
if gains[22] < worst
  let worst = gains[22]
end
let gm = gains[21]
let gp = gains[22]
echo "gain at -S $&gm dB, at +S $&gp dB"
echo "swing_mv = $&swing"
if failed = 0
  echo "gain_db = $&worst"
else
  echo "no gain_db: an operating point or the servo failed"
end
.endc

.end
