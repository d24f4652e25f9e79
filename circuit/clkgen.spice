* ------------------------------------------------------------------------------
* clkgen.spice    non-overlapping two-phase clock generator
* ------------------------------------------------------------------------------

.subckt clkgen VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB PHC CLKD

* ------------------------------------------------------------------------------
* delay chain
* ------------------------------------------------------------------------------

* Each stage is a weak inverter ramping a cmim, squared up by one inverter. The
* chain is open loop, so every internal edge lands on a phase edge and the
* simulator pays for no transition of its own.

* lead delay, d1 follows CLK
XM1  r1    CLK   VSS VSS sg13_lv_nmos w=0.15u l=4u    ng=1 as=0.05p ad=0.05p ps=0.9u  pd=0.9u $ weak pull-down, its current into XC1 sets the delay of this edge
XM2  r1    CLK   VDD VDD sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.05p ad=0.05p ps=0.9u  pd=0.9u $ weak pull-up for the other edge, shorter for the slower holes
XC1  r1    VSS   cap_cmim w=5.8u l=5.8u $ about 50 fF, sets the lead of the early phases (row clkgen_lead)
XM3  d1    r1    VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u  pd=1.6u $ squaring inverter, small since it drives logic gates only
XM4  d1    r1    VDD VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u $ twice the NMOS for even edges

* non-overlap delay, d2 follows d1
XM5  r2    d1    VSS VSS sg13_lv_nmos w=0.15u l=4u    ng=1 as=0.05p ad=0.05p ps=0.9u  pd=0.9u
XM6  r2    d1    VDD VDD sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.05p ad=0.05p ps=0.9u  pd=0.9u
XC2  r2    VSS   cap_cmim w=10.5u l=10.5u $ about 165 fF, sets the non-overlap gap (row clkgen_gap)
XM7  d2    r2    VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u  pd=1.6u
XM8  d2    r2    VDD VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u

* ------------------------------------------------------------------------------
* phase 1
* ------------------------------------------------------------------------------

* early phase, CLK and d2
XM9  PH1EB CLK   VDD VDD sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u $ NAND pull-up, as wide as each series NMOS
XM10 PH1EB d2    VDD VDD sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XM11 PH1EB CLK   n11 VSS sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u $ series NMOS, twice a single pull-down
XM12 n11   d2    VSS VSS sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XM13 PH1E  PH1EB VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u $ drives the early-phase gates of phase 1, PMOS twice the NMOS
XM14 PH1E  PH1EB VDD VDD sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u

* comparator clock
* PHC rises slowly, so the time step stays short through the decision, and falls
* fast, so the StrongARM tail is off before its reset devices conduct.
XM15 PHC   PH1E  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u  pd=1.6u
XM16 PHC   PH1E  VDD VDD sg13_lv_pmos w=0.3u  l=2u    ng=1 as=0.1p  ad=0.1p  ps=1.3u  pd=1.3u $ narrow and long, so PHC rises slowly

* main phase, d1 and d2
XM17 PH1B  d1    VDD VDD sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XM18 PH1B  d2    VDD VDD sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XM19 PH1B  d1    n19 VSS sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XM20 n19   d2    VSS VSS sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XM21 PH1   PH1B  VSS VSS sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XM22 PH1   PH1B  VDD VDD sg13_lv_pmos w=4u    l=0.13u ng=2 as=0.9p  ad=0.9p  ps=6.9u  pd=6.9u $ drives every phase-1 switch gate, PMOS twice the NMOS

* logic clock
XM23 CLKD  PH1B  VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u
XM24 CLKD  PH1B  VDD VDD sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u

* ------------------------------------------------------------------------------
* phase 2
* ------------------------------------------------------------------------------

* early phase, CLK and d2 both low
XM25 PH2E  CLK   VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u
XM26 PH2E  d2    VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u
XM27 n27   d2    VDD VDD sg13_lv_pmos w=4u    l=0.13u ng=2 as=0.9p  ad=0.9p  ps=6.9u  pd=6.9u $ series pull-up pair, each twice the single PMOS of the PH1E driver
XM28 PH2E  CLK   n27 VDD sg13_lv_pmos w=4u    l=0.13u ng=2 as=0.9p  ad=0.9p  ps=6.9u  pd=6.9u
XM29 PH2EB PH2E  VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u
XM30 PH2EB PH2E  VDD VDD sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u

* main phase, d1 and d2 both low
XM31 PH2   d1    VSS VSS sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XM32 PH2   d2    VSS VSS sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XM33 n33   d2    VDD VDD sg13_lv_pmos w=8u    l=0.13u ng=4 as=1.8p  ad=1.8p  ps=13.8u pd=13.8u $ series pull-up pair, each twice the PMOS of the PH1 driver, as this NOR drives PH2 itself
XM34 PH2   d1    n33 VDD sg13_lv_pmos w=8u    l=0.13u ng=4 as=1.8p  ad=1.8p  ps=13.8u pd=13.8u
XM35 PH2B  PH2   VSS VSS sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XM36 PH2B  PH2   VDD VDD sg13_lv_pmos w=4u    l=0.13u ng=2 as=0.9p  ad=0.9p  ps=6.9u  pd=6.9u

.ends clkgen
