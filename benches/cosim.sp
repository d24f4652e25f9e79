* ------------------------------------------------------------------------------
* cosim.sp    whole modulator with its logic in the loop through d_cosim
* ------------------------------------------------------------------------------

.include sdm_fixture.spice

.param uin   = -0.125
.param trstn = {2.5*period}

* ------------------------------------------------------------------------------
* power-on reset
* ------------------------------------------------------------------------------

VRSTN  rstns  0 pwl(0 0 {trstn} 0 {trstn + edge} {vdd})
RRSTN  rstns  rstn 1k
XLR    rstn   vss  cparasitic c=10f

* ------------------------------------------------------------------------------
* logic
* ------------------------------------------------------------------------------

* Two thresholds with x between, which the wrapper holds at the last level, so
* a time point that lands on a crossing of CLKD or D cannot make the bridge
* flip between Newton iterations.
AIN    [clkd rstn d] [clkd_l rstn_l d_l] tologic
.model tologic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)

ACAL   [clkd_l rstn_l d_l] [cal_l rsti_l tsign_l tmag5_l tmag4_l tmag3_l tmag2_l tmag1_l tmag0_l ready_l] sdmcal
.model sdmcal d_cosim simulation="ivlng" sim_args=["sdm_logic.vvp"] delay=1n

AOUT   [cal_l rsti_l tsign_l tmag5_l tmag4_l tmag3_l tmag2_l tmag1_l tmag0_l ready_l]
+      [cals rstis tsigns tmag5s tmag4s tmag3s tmag2s tmag1s tmag0s readys] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* The comparator inputs are balanced at the operating point, and D lands on
* either rail from one analog solve to the next, so ngspice gives up on node
* d_l. D and DB are held at 0 and VDD for the operating point only.
.ic v(d)=0 v(xdut.db)={vdd}

* controls through 1 kOhm each, as the benches drive them
RCAL   cals   cal   1k
RRSTI  rstis  rsti  1k
RTSIGN tsigns tsign 1k
RTMAG0 tmag0s tmag0 1k
RTMAG1 tmag1s tmag1 1k
RTMAG2 tmag2s tmag2 1k
RTMAG3 tmag3s tmag3 1k
RTMAG4 tmag4s tmag4 1k
RTMAG5 tmag5s tmag5 1k
RREADY readys ready 1k
XLY    ready  vss   cparasitic c=10f

.end
