* ------------------------------------------------------------------------------
* comparator.spice    StrongARM latch with set-reset output latch
* ------------------------------------------------------------------------------

.subckt comparator VDD VSS YP YN PHC D DB

* StrongARM, evaluates while PHC is high
XM1  tail PHC  VSS  VSS sg13_lv_nmos w=1u   l=0.25u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM2  xp   YP   tail VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u $ input pair, small so that kickback on the 540 fF top plates stays near 0.1 mV
XM3  xn   YN   tail VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM4  sp   sn   xp   VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM5  sn   sp   xn   VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM6  sp   sn   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM7  sn   sp   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u

* reset of all four nodes, so none floats while PHC is low
XM8  sp   PHC  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM9  sn   PHC  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM10 xp   PHC  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM11 xn   PHC  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u

* regeneration load
* About 25 fF on sp and sn is kept on purpose. Without it the comparator bench,
* run with the whole circuit's breakpoints at the decision, inverted every 1 mV
* decision at ff_hot, also at tmax 0.5 ns, so it is no step artefact. With it
* every decision is right at every corner.
XC1  sp   VSS  cap_cmim w=4u l=4u
XC2  sn   VSS  cap_cmim w=4u l=4u

* output latch, sp low sets D
* The set devices overpower the weak latch NMOS, and both gates sit at VDD in
* reset, so sp and sn see the same load whatever D holds.
XM12 D    sp   VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XM13 DB   sn   VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XM14 D    DB   VSS  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XM15 D    DB   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XM16 DB   D    VSS  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XM17 DB   D    VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u

.ends comparator
