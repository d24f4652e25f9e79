* ------------------------------------------------------------------------------
* swing2.sp    second OTA DC gain against output swing
* ------------------------------------------------------------------------------

.param swing_mv=200

.include ../circuit/bias.spice
.include ../circuit/ota2.spice
.include ../circuit/int2_sc.spice
.include ../circuit/summer.spice
.include ../circuit/comparator.spice

* ------------------------------------------------------------------------------
* supply, references and bias
* ------------------------------------------------------------------------------

VDD    VDD 0 {vdd}
VSS    VSS 0 0
VVCM   VCMS 0 0.6
RVCM   VCMS VCM 10
CVCM   VCM 0 100n
VVCMI  VCMIS 0 0.4
RVCMI  VCMIS VCMI 10
CVCMI  VCMI 0 100n

* bias block on its own supply, IB1 into a copy of the ota1 bias diode
VDDB   VDDB 0 {vdd}
XBIAS  VDDB VSS IB1 IB bias
XMIB1  IB1 IB1 VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.2p ad=0.6p ps=5.2u pd=2.6u

* ------------------------------------------------------------------------------
* phase 2 held, comparator in reset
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
RPHC   LO PHC 50
RRST   LO RSTI 1k

* x1 from int1 through its closed-loop output impedance, u through 1 kOhm
VX1    X1S 0 0.6
RX1P   X1S X1P 5k
RX1N   X1S X1N 5k
VU     US 0 0.6
RUP    US UP 1k
RUN    US UN 1k

* ------------------------------------------------------------------------------
* second integrator, summer and comparator
* ------------------------------------------------------------------------------

XOTA   VDD VSS SUMN SUMP OUTP OUTN CMC CMB IB ota2
XSC    VDD VSS X1P X1N VCM VCMI SUMP SUMN OUTP OUTN CMC CMB PH1 PH1B PH1E PH1EB
+      PH2 PH2B PH2E PH2EB RSTI int2_sc
XSUM   VDD VSS UP UN X1P X1N OUTP OUTN VCM PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+      YP YN summer

* comparator on its own supply, because its latch rests at mid-rail in the
* operating point and would spoil the OTA current
VDDC   VDDC 0 {vdd}
XCMP   VDDC VSS YP YN PHC D DB comparator

* summer top plates, defined only by switching
LYP    YP VCM 1e15
LYN    YN VCM 1e15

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
let sweep = vector(31)*25 - 350
let sweep[29] = -swing
let sweep[30] = swing
let gains = vector(31)

op
let cmbx = v(cmb)
set cmb0 = "$&cmbx"
destroy all
setplot const

echo "swing a side (mV)   gain (dB)   output CM error (mV)"
let index = 0
while index < 31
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
  if index < 29
    echo "$&target $gdb $ocms"
  end
  let index = index + 1
end

let worst = gains[29]
if gains[30] < worst
  let worst = gains[30]
end
let gm = gains[29]
let gp = gains[30]
echo "gain at -S $&gm dB, at +S $&gp dB"
echo "swing_mv = $&swing"
if failed = 0
  echo "gain_db = $&worst"
else
  echo "no gain_db: an operating point or the servo failed"
end
.endc

.end
