* ------------------------------------------------------------------------------
* cosim.sp    whole modulator with sdm_cal in the loop through d_cosim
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

* One threshold at mid-supply, so a slow edge never reads as unknown.
* An input bridge event forces a time point at once, and 1 ns after CLKD or D
* crosses that lands inside the clock generator's edges or the comparator's
* decision. The next step then starts from mid-edge and ngspice stopped with
* 'timestep too small' after 194 cycles. The inputs are therefore passed on
* 100 ns late, in quiet time. The controls then change about 130 ns into phase
* 1 in place of 30 ns, still long before phase 2, and D is sampled 1 us after
* its decision either way.
AIN    [clkd rstn d] [clkd_l rstn_l d_l] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100n fall_delay=100n)

ACAL   [clkd_l rstn_l d_l] [cal_l rsti_l tsign_l tmag5_l tmag4_l tmag3_l tmag2_l tmag1_l tmag0_l ready_l] sdmcal
.model sdmcal d_cosim simulation="ivlng" sim_args=["sdm_cal.vvp"] delay=1n

AOUT   [cal_l rsti_l tsign_l tmag5_l tmag4_l tmag3_l tmag2_l tmag1_l tmag0_l ready_l]
+      [cals rstis tsigns tmag5s tmag4s tmag3s tmag2s tmag1s tmag0s readys] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* The comparator inputs are balanced at the operating point, so D wanders
* across the bridge threshold between Newton iterations and ngspice gives up on
* node d_l. D and DB are held at 0 and VDD for the operating point only.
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
