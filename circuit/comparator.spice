* ------------------------------------------------------------------------------
* comparator.spice    StrongARM latch with set-reset output latch
* ------------------------------------------------------------------------------

.subckt comparator VDD VSS YP YN PHC D DB

* StrongARM, evaluates while PHC is high
XM1  tail PHC  VSS  VSS sg13_lv_nmos w=1u   l=0.25u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u $ tail, L = 0.25 um keeps the evaluation current and so the kickback moderate
XM2  xp   YP   tail VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u $ input pair, small to limit kickback on the summer top plates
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
* About 25 fF on sp and sn keeps the regeneration slower than the solver's
* steps. Without it the bench ramp at reltol 1e-4 decided two inputs of 0.29 mV
* wrongly at tt, while reltol 1e-5 decided them rightly. The whole-circuit decks
* run at 1e-3, so the load stays.
XC1  sp   VSS  cap_cmim w=4u l=4u $ 16 um2, about 25 fF
XC2  sn   VSS  cap_cmim w=4u l=4u

* buffers between the regeneration nodes and the latch
* Each node sees one inverter gate, which follows that node alone. The set
* devices of the latch once hung here, and their gate charge followed the D that
* the latch held, which moved the threshold by about 0.3 mV towards the last
* decision.
XM12 spb  sp   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ twice the PMOS, so the threshold sits well below the common-mode dip of sp and sn
XM13 spb  sp   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u $ small, to load sp by about 1 fF
XM14 snb  sn   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XM15 snb  sn   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XM16 spd  spb  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ restores the active-low set and isolates the NAND input charge from spb
XM17 spd  spb  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM18 snd  snb  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM19 snd  snb  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u

* NAND set-reset latch, sp low sets D
XM20 D    spd  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u $ drives the DAC switch drivers and 20 fF of wire within about 1 ns
XM21 D    DB   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM22 D    spd  sd   VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM23 sd   DB   VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM24 DB   snd  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM25 DB   D    VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM26 DB   snd  sdb  VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XM27 sdb  D    VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u pd=2.6u

.ends comparator
