* ------------------------------------------------------------------------------
* settle2.sp    second integrator settling and summer weights
* ------------------------------------------------------------------------------

.include ../circuit/bias.spice
.include ../circuit/clkgen.spice
.include ../circuit/int2.spice
.include ../circuit/summer.spice
.include ../circuit/comparator.spice

.option reltol=1e-4

* ------------------------------------------------------------------------------
* supply, references and bias
* ------------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Vvcm   vcms   0      0.6
Rvcm   vcms   vcm    10
Cvcm   vcm    0      100n
Vvcmi  vcmis  0      0.4
Rvcmi  vcmis  vcmi   10
Cvcmi  vcmi   0      100n

* bias block on its own supply, IB1 into a copy of the ota1 bias diode
Vddb   vddb   0      {vdd}
Xbias  vddb   0      ib1    ib     bias
XMib1 ib1    ib1    0      0     sg13_lv_nmos w=4u l=1u ng=2 as=1.2p ad=0.6p ps=5.2u pd=2.6u $ copy of the ota1 bias diode

* ------------------------------------------------------------------------------
* clock and controls
* ------------------------------------------------------------------------------

* Cycles 0 to 5 hold RSTI, cycle 6 is the reference, u steps in cycle 7 and x1
* in cycles 8 and 9. The phase 2 of cycle 9 is stretched by 1 us, so int2 reaches
* its final value and the end of a normal phase 2 can be read on the same step.
* Cycles 10 to 22 sample x1 at one level each, from 0.45 to 0.75 V a side in
* 25 mV steps, low and high levels taking turns so that x2 stays in range.
Vclk   clks   0      PWL(
+ 0 0
+ 200n 0 202n {vdd} 1176.562n {vdd} 1178.562n 0
+ 2153.125n 0 2155.125n {vdd} 3129.688n {vdd} 3131.688n 0
+ 4106.25n 0 4108.25n {vdd} 5082.812n {vdd} 5084.812n 0
+ 6059.375n 0 6061.375n {vdd} 7035.938n {vdd} 7037.938n 0
+ 8012.5n 0 8014.5n {vdd} 8989.062n {vdd} 8991.062n 0
+ 9965.625n 0 9967.625n {vdd} 10942.188n {vdd} 10944.188n 0
+ 11918.75n 0 11920.75n {vdd} 12895.312n {vdd} 12897.312n 0
+ 13871.875n 0 13873.875n {vdd} 14848.438n {vdd} 14850.438n 0
+ 15825n 0 15827n {vdd} 16801.562n {vdd} 16803.562n 0
+ 17778.125n 0 17780.125n {vdd} 18754.688n {vdd} 18756.688n 0
+ 20731.25n 0 20733.25n {vdd} 21707.812n {vdd} 21709.812n 0
+ 22684.375n 0 22686.375n {vdd} 23660.937n {vdd} 23662.937n 0
+ 24637.5n 0 24639.5n {vdd} 25614.062n {vdd} 25616.062n 0
+ 26590.625n 0 26592.625n {vdd} 27567.187n {vdd} 27569.187n 0
+ 28543.75n 0 28545.75n {vdd} 29520.312n {vdd} 29522.312n 0
+ 30496.875n 0 30498.875n {vdd} 31473.437n {vdd} 31475.437n 0
+ 32450n 0 32452n {vdd} 33426.562n {vdd} 33428.562n 0
+ 34403.125n 0 34405.125n {vdd} 35379.687n {vdd} 35381.687n 0
+ 36356.25n 0 36358.25n {vdd} 37332.812n {vdd} 37334.812n 0
+ 38309.375n 0 38311.375n {vdd} 39285.937n {vdd} 39287.937n 0
+ 40262.5n 0 40264.5n {vdd} 41239.062n {vdd} 41241.062n 0
+ 42215.625n 0 42217.625n {vdd} 43192.187n {vdd} 43194.187n 0
+ 44168.75n 0 44170.75n {vdd} 45145.312n {vdd} 45147.312n 0)
Rclk   clks   clk    50
Vrsti  rstis  0      PWL(0 {vdd} 11968.75n {vdd} 11970.75n 0)
Rrsti  rstis  rsti   1k

Xclk   vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc clkd clkgen

* ------------------------------------------------------------------------------
* signals: x1 from int1 (its closed-loop output impedance), u through 1 kOhm
* ------------------------------------------------------------------------------

Vx1p   x1ps   0      PWL(0 0.6 15336.719n 0.6 15338.719n 0.8
+ 20231.25n 0.8 20233.250n 0.45
+ 22196.094n 0.45 22198.094n 0.75
+ 24149.219n 0.75 24151.219n 0.475
+ 26102.344n 0.475 26104.344n 0.725
+ 28055.469n 0.725 28057.469n 0.5
+ 30008.594n 0.5 30010.594n 0.7
+ 31961.719n 0.7 31963.719n 0.525
+ 33914.844n 0.525 33916.844n 0.675
+ 35867.969n 0.675 35869.969n 0.55
+ 37821.094n 0.55 37823.094n 0.65
+ 39774.219n 0.65 39776.219n 0.575
+ 41727.344n 0.575 41729.344n 0.625
+ 43680.469n 0.625 43682.469n 0.6)
Vx1n   x1ns   0      PWL(0 0.6 15336.719n 0.6 15338.719n 0.4
+ 20231.25n 0.4 20233.250n 0.75
+ 22196.094n 0.75 22198.094n 0.45
+ 24149.219n 0.45 24151.219n 0.725
+ 26102.344n 0.725 26104.344n 0.475
+ 28055.469n 0.475 28057.469n 0.7
+ 30008.594n 0.7 30010.594n 0.5
+ 31961.719n 0.5 31963.719n 0.675
+ 33914.844n 0.675 33916.844n 0.525
+ 35867.969n 0.525 35869.969n 0.65
+ 37821.094n 0.65 37823.094n 0.55
+ 39774.219n 0.55 39776.219n 0.625
+ 41727.344n 0.625 41729.344n 0.575
+ 43680.469n 0.575 43682.469n 0.6)
Rx1p   x1ps   x1p    5k
Rx1n   x1ns   x1n    5k
* u rests 10 mV off zero, so the comparator never decides on an exact tie.
Vup    ups    0      PWL(0 0.605 13383.594n 0.605 13385.594n 0.705 15336.719n 0.705 15338.719n 0.605)
Vun    uns    0      PWL(0 0.595 13383.594n 0.595 13385.594n 0.495 15336.719n 0.495 15338.719n 0.595)
Rup    ups    up     1k
Run    uns    un     1k

* ------------------------------------------------------------------------------
* second integrator and summer
* ------------------------------------------------------------------------------

Xint2  vdd 0 x1p x1n vcm vcmi ib x2p x2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rsti int2
Xsum   vdd 0 up un x1p x1n x2p x2n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb yp yn summer

* comparator as the load of the summer
Xcmp   vdd    0      yp     yn     phc    d      db     comparator

.save v(vdd) v(ph1e) v(ph2) v(up) v(un) v(x1p) v(x1n) v(x2p) v(x2n) v(yp) v(yn) v(vcm)
+ v(x1ps) v(x1ns) v(xint2.xsc.platep) v(xint2.xsc.platen) v(xint2.xsc.topp) v(xint2.xsc.topn)

.control
set noaskquit
tran 0.2n 45300n 0 10n
let half = v(vdd)[0]/2
let ud = v(up) - v(un)
let x1d = v(x1p) - v(x1n)
let x2d = v(x2p) - v(x2n)
let yd = v(yp) - v(yn)

* Sample 20 ns before phase 1e falls, clear of the switching spikes of the edge.
meas tran tp6 when v(ph1e)=$&half fall=7
let tm = tp6 - 20n
meas tran u6 find ud at=$&tm
meas tran a6 find x1d at=$&tm
meas tran b6 find x2d at=$&tm
meas tran y6 find yd at=$&tm

meas tran tp7 when v(ph1e)=$&half fall=8
let tm = tp7 - 20n
meas tran u7 find ud at=$&tm
meas tran a7 find x1d at=$&tm
meas tran b7 find x2d at=$&tm
meas tran y7 find yd at=$&tm

meas tran tp8 when v(ph1e)=$&half fall=9
let tm = tp8 - 20n
meas tran u8 find ud at=$&tm
meas tran a8 find x1d at=$&tm
meas tran b8 find x2d at=$&tm
meas tran y8 find yd at=$&tm

meas tran tp9 when v(ph1e)=$&half fall=10
let tm = tp9 - 20n
meas tran u9 find ud at=$&tm
meas tran a9 find x1d at=$&tm
meas tran b9 find x2d at=$&tm
meas tran y9 find yd at=$&tm

* weights from the steps of cycles 7, 8 and 9 against cycle 6
let m11 = u7 - u6
let m12 = a7 - a6
let m13 = b7 - b6
let r1 = y7 - y6
let m21 = u8 - u6
let m22 = a8 - a6
let m23 = b8 - b6
let r2 = y8 - y6
let m31 = u9 - u6
let m32 = a9 - a6
let m33 = b9 - b6
let r3 = y9 - y6
let det = m11*(m22*m33 - m23*m32) - m12*(m21*m33 - m23*m31) + m13*(m21*m32 - m22*m31)
let gu = (r1*(m22*m33 - m23*m32) - m12*(r2*m33 - m23*r3) + m13*(r2*m32 - m22*r3))/det
let g1 = (m11*(r2*m33 - m23*r3) - r1*(m21*m33 - m23*m31) + m13*(m21*r3 - r2*m31))/det
let g2 = (m11*(m22*r3 - r2*m32) - m12*(m21*r3 - r2*m31) + r1*(m21*m32 - m22*m31))/det
let wx1 = g1/gu
let wx2 = g2/gu

* Settling of the stretched phase 2 of cycle 9, read where a normal phase 2
* (cycle 8) would end and taken relative to the output step.
meas tran trisen when v(ph2)=$&half rise=9
meas tran tfalln when v(ph2)=$&half fall=10
meas tran trises when v(ph2)=$&half rise=10
meas tran tfalls when v(ph2)=$&half fall=11
let tend = trises + tfalln - trisen
let tstart = trises - 5n
let tfinal = tfalls - 5n
meas tran x2start find x2d at=$&tstart
meas tran x2end find x2d at=$&tend
meas tran x2final find x2d at=$&tfinal
let step = x2final - x2start
let err = 100*abs(x2end - x2final)/abs(step)
let x2cm = (v(x2p) + v(x2n))/2 - v(vcm)
meas tran cm find x2cm at=$&tfinal
let cm_mv = 1000*cm

echo "settle2.error_pct = $&err"
echo "settle2.step_v = $&step"
echo "settle2.w_x1 = $&wx1"
echo "settle2.w_x2 = $&wx2"
echo "settle2.y_gain = $&gu"
echo "settle2.x2_cm_mv = $&cm_mv"

* Cs2 against the x1 source 2 ns before PH1E falls, over the full scale of u.
* The error is measured as a difference, because meas keeps six digits. Every
* measure starts from 1e9, so one that finds no value is counted.
let err2 = v(xint2.xsc.platep) - v(xint2.xsc.topp) - v(xint2.xsc.platen) + v(xint2.xsc.topn) - v(x1ps) + v(x1ns)
let sample_err = 0
let worst_x1 = 0
let missed = 0
let k = 0
while k < 13
  let edge = 11 + k
  let tpk = 1e9
  meas tran tpk when v(ph1e)=$&half fall=$&edge
  let tm = tpk - 2n
  let es = 1e9
  let x1a = 1e9
  meas tran es find err2 at=$&tm
  meas tran x1a find v(x1ps) at=$&tm
  if tpk > 1 | abs(es) > 1e8 | abs(x1a) > 1e8
    let missed = missed + 1
  else
    let err = 100*abs(es)/0.5
    echo "x1 sample $&k: $&x1a V on the P side, error $&err %"
    if err > sample_err
      let sample_err = err
      let worst_x1 = x1a
    end
  end
  let k = k + 1
end
if missed = 0
  echo "settle2.sample_err_pct = $&sample_err"
  echo "worst x1 sample: $&worst_x1 V on the P side"
else
  echo "settle2: $&missed x1 samples found no value, so no sampling error is given"
end
.endc

.end
