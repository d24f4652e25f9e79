* ------------------------------------------------------------------------------
* bias.spice    constant-gm current reference with start-up
* ------------------------------------------------------------------------------

.subckt bias VDD VSS IB1 IB2

* core
XM1 vn  vn  VSS VSS sg13_lv_nmos w=8u  l=2u  ng=4  as=1.5p  ad=1.5p  ps=11.5u pd=11.5u $ weak inversion for a PTAT/R current
XM2 vp  vn  vs  VSS sg13_lv_nmos w=32u l=2u  ng=16 as=5.1p  ad=5.1p  ps=39.1u pd=39.1u $ four units of XM1
XR1 vs  VSS VSS rppd w=0.5u l=108u $ sets the 1 uA of each core branch, since n.UT.ln(4) falls across it
XM3 vn  vp  VDD VDD sg13_lv_pmos w=4u  l=8u  ng=1  as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u  $ long, so its flicker stays out of IB1 and IB2
XM4 vp  vp  VDD VDD sg13_lv_pmos w=4u  l=8u  ng=1  as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u

* filter
XC1 vn  VSS cap_cmim w=15u l=15u $ 340 fF, also tames the start-up edge
XC2 VDD vp  cap_cmim w=15u l=15u

* outputs
XM5 IB1 vp  VDD VDD sg13_lv_pmos w=40u l=8u  ng=10 as=6.6p  ad=6.6p  ps=57.2u pd=57.2u $ 10 units, 10 uA
XM6 IB2 vp  VDD VDD sg13_lv_pmos w=20u l=8u  ng=5  as=3.6p  ad=3.6p  ps=31.2u pd=31.2u $ 5 units, 5 uA

* start-up
XM7 det VSS VDD VDD sg13_lv_pmos w=0.3u l=40u ng=1  as=0.09p ad=0.09p ps=1.2u  pd=1.2u  $ weak pull-up, about 0.2 uA
XM8 det vn  VSS VSS sg13_lv_nmos w=8u  l=2u  ng=4  as=1.5p  ad=1.5p  ps=11.5u pd=11.5u $ copy of XM1 holds det low once running
XM9 vp  det VSS VSS sg13_lv_nmos w=1u  l=1u  ng=1  as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u $ start-up pull on vp, on only while det is high

.ends bias
