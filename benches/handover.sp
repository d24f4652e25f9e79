* ------------------------------------------------------------------------------
* handover.sp    reset, calibration and hand-over of the whole modulator
* ------------------------------------------------------------------------------

.include sdm_fixture.spice

.param uin   = -0.125
.param tctl  = 30n
.param rst   = 8
.param step  = 4

* ------------------------------------------------------------------------------
* controls as the calibration logic drives them
* ------------------------------------------------------------------------------

* RSTI for rst cycles, then CAL for 8 steps of a shortened search (codes 32, 48,
* 40, 36, 34 and 33 for one step each, then 32 for two), release, 64 cycles
* before the 512 measured ones. With rst = 8 and step = 4 that is 616 cycles.
* Each edge comes 30 ns after CLK rises, just after CLKD (29 ns at tt in the
* clkgen bench), so early in phase 1.
VRSTI  rstis  0 pwl(0 {vdd} {rst*period + tctl} {vdd} {rst*period + tctl + edge} 0)
RRSTI  rstis  rsti  1k
VCAL   cals   0 pwl(0 0 {rst*period + tctl} 0 {rst*period + tctl + edge} {vdd}
+                   {(rst + 8*step)*period + tctl} {vdd} {(rst + 8*step)*period + tctl + edge} 0)
RCAL   cals   cal   1k
VTSIGN tsigns 0 0
RTSIGN tsigns tsign 1k
VTMAG0 tmag0s 0 pwl(0 0 {(rst + 5*step)*period + tctl} 0 {(rst + 5*step)*period + tctl + edge} {vdd}
+                   {(rst + 6*step)*period + tctl} {vdd} {(rst + 6*step)*period + tctl + edge} 0)
RTMAG0 tmag0s tmag0 1k
VTMAG1 tmag1s 0 pwl(0 0 {(rst + 4*step)*period + tctl} 0 {(rst + 4*step)*period + tctl + edge} {vdd}
+                   {(rst + 5*step)*period + tctl} {vdd} {(rst + 5*step)*period + tctl + edge} 0)
RTMAG1 tmag1s tmag1 1k
VTMAG2 tmag2s 0 pwl(0 0 {(rst + 3*step)*period + tctl} 0 {(rst + 3*step)*period + tctl + edge} {vdd}
+                   {(rst + 4*step)*period + tctl} {vdd} {(rst + 4*step)*period + tctl + edge} 0)
RTMAG2 tmag2s tmag2 1k
VTMAG3 tmag3s 0 pwl(0 0 {(rst + 2*step)*period + tctl} 0 {(rst + 2*step)*period + tctl + edge} {vdd}
+                   {(rst + 3*step)*period + tctl} {vdd} {(rst + 3*step)*period + tctl + edge} 0)
RTMAG3 tmag3s tmag3 1k
VTMAG4 tmag4s 0 pwl(0 0 {(rst + 1*step)*period + tctl} 0 {(rst + 1*step)*period + tctl + edge} {vdd}
+                   {(rst + 2*step)*period + tctl} {vdd} {(rst + 2*step)*period + tctl + edge} 0)
RTMAG4 tmag4s tmag4 1k
VTMAG5 tmag5s 0 0
RTMAG5 tmag5s tmag5 1k

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------

* python3 -m jerkfree.wholerun runs this deck in one analysis and goes on
* from the last mid-phase-2 state if ngspice stops.
.tran {period/4} {616*period} 0 20n

.end
