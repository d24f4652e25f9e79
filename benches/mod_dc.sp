* ------------------------------------------------------------------------------
* mod_dc.sp    whole modulator at +1/4 full scale DC
* ------------------------------------------------------------------------------

.include sdm_fixture.spice

.param uin   = 0.125
.param tctl  = 30n

* charge probe on the bench supply, outside the modulator
* The supply bench reads it at the typical corner. CQ integrates the current
* that VSUP delivers, 1 V for each uC, and starts at 1 V so that its own
* charge never sets the time step.
FQ     qsup   0  VSUP 1
CQ     qsup   0  1u
.ic v(qsup)=1

* controls through 1 kOhm, RSTI for the first 8 cycles
VRSTI  rstis  0  pwl(0 {vdd} {8*period + tctl} {vdd} {8*period + tctl + edge} 0)
RRSTI  rstis  rsti   1k
VCAL   cals   0  0
RCAL   cals   cal    1k
VTSIGN tsigns 0  0
RTSIGN tsigns tsign  1k
VTMAG  tmags  0  0
RTMAG0 tmags  tmag0  1k
RTMAG1 tmags  tmag1  1k
RTMAG2 tmags  tmag2  1k
RTMAG3 tmags  tmag3  1k
RTMAG4 tmags  tmag4  1k
RTMAG5 tmags  tmag5  1k

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

* python3 -m jerkfree.wholerun runs this deck in one analysis and goes on
* from the last mid-phase-2 state if ngspice stops.
.tran {period/4} {528*period} 0 20n

.end
