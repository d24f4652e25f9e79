* ------------------------------------------------------------------------------
* ota1.spice    folded-cascode OTA of the first integrator
* ------------------------------------------------------------------------------

.subckt ota1 VDD VSS INP INN OUTP OUTN CMC CMB IB

* input pair and tail
XM1    FN    INP   TAIL  TAIL sg13_lv_pmos w=1440u  l=1.6u  ng=144 as=276.6p  ad=273.6p  ps=1515.32u  pd=1494.72u  $ input pair, 2304 um2 a side for flicker, wide for weak inversion
XM2    FP    INN   TAIL  TAIL sg13_lv_pmos w=1440u  l=1.6u  ng=144 as=276.6p  ad=273.6p  ps=1515.32u  pd=1494.72u
XM3    TAIL  VBP   VDD   VDD  sg13_lv_pmos w=160u   l=8u    ng=32  as=31.9p   ad=30.4p   ps=182.76u   pd=172.16u   $ tail, 5 x the PMOS diode

* output branches
XM4    TP    VBP   VDD   VDD  sg13_lv_pmos w=32u    l=8u    ng=8   as=7.28p   ad=6.08p   ps=43.64u    pd=35.04u    $ long and half the W/L, so its flicker and gm add little
XM5    TN    VBP   VDD   VDD  sg13_lv_pmos w=32u    l=8u    ng=8   as=7.28p   ad=6.08p   ps=43.64u    pd=35.04u
XM6    OUTP  VCP   TP    VDD  sg13_lv_pmos w=16u    l=1u    ng=4   as=4.24p   ad=3.04p   ps=26.12u    pd=17.52u $ PMOS cascode, short for gm and wide for a low Vdsat in the output headroom
XM7    OUTN  VCP   TN    VDD  sg13_lv_pmos w=16u    l=1u    ng=4   as=4.24p   ad=3.04p   ps=26.12u    pd=17.52u
XM8    OUTP  VCN   FP    VSS  sg13_lv_nmos w=16u    l=2u    ng=4   as=4.24p   ad=3.04p   ps=26.12u    pd=17.52u $ NMOS output cascode, L = 2 um for output resistance, wide for a low Vdsat
XM9    OUTN  VCN   FN    VSS  sg13_lv_nmos w=16u    l=2u    ng=4   as=4.24p   ad=3.04p   ps=26.12u    pd=17.52u

* cascoded fold sinks, part on CMC
XM10   SP    IB    VSS   VSS  sg13_lv_nmos w=64u    l=16u   ng=16  as=13.36p  ad=12.16p  ps=78.68u    pd=70.08u    $ long and half the W/L, so its flicker and gm add little
XM11   SN    IB    VSS   VSS  sg13_lv_nmos w=64u    l=16u   ng=16  as=13.36p  ad=12.16p  ps=78.68u    pd=70.08u
XM12   SP    CMC   VSS   VSS  sg13_lv_nmos w=24u    l=8u    ng=6   as=5.76p   ad=4.56p   ps=34.88u    pd=26.28u    $ shorter than XM10, because a larger gate on CMC weakens the CMFB and lifts VCMI
XM13   SN    CMC   VSS   VSS  sg13_lv_nmos w=24u    l=8u    ng=6   as=5.76p   ad=4.56p   ps=34.88u    pd=26.28u
XM14   FP    VCS   SP    VSS  sg13_lv_nmos w=32u    l=1u    ng=8   as=7.28p   ad=6.08p   ps=43.64u    pd=35.04u    $ sink cascode, a plain sink leaves the gain under 60 dB
XM15   FN    VCS   SN    VSS  sg13_lv_nmos w=32u    l=1u    ng=8   as=7.28p   ad=6.08p   ps=43.64u    pd=35.04u

* bias
XM16   IBX   IB    VSS   VSS  sg13_lv_nmos w=32u    l=16u   ng=8   as=7.28p   ad=6.08p   ps=43.64u    pd=35.04u    $ bias diode, cascoded so CMB matches the sinks
XM17   IB    VCS   IBX   VSS  sg13_lv_nmos w=9u     l=1u    ng=2   as=3.06p   ad=1.71p   ps=19.36u    pd=9.76u $ cascode of the bias diode at the current density of XM14, so XM16 sits at the sinks' drain voltage
XM18   VCP   IB    VSS   VSS  sg13_lv_nmos w=29.6u  l=16u   ng=8   as=6.734p  ad=5.624p  ps=40.64u    pd=32.64u    $ narrowed for its higher drain voltage; a VCS cascode here lets the bias rest at zero current
XR2    VBP   VCP   VSS  rppd w=0.5u  l=42u $ PMOS cascode bias, 10 uA below the diode
XM19   VBP   VBP   VDD   VDD  sg13_lv_pmos w=32u    l=8u    ng=8   as=7.28p   ad=6.08p   ps=43.64u    pd=35.04u $ PMOS diode, the unit that XM3, XM4, XM5 and XM20 copy
XM20   VCN   VBP   VDD   VDD  sg13_lv_pmos w=16u    l=8u    ng=4   as=4.24p   ad=3.04p   ps=26.12u    pd=17.52u $ half a unit into XR3 and the VCS diode
XR3    VCN   VCS   VSS  rppd w=0.5u  l=45u $ NMOS cascode bias above the sink cascode bias
XM21   VCS   VCS   VSS   VSS  sg13_lv_nmos w=1.5u   l=4u    ng=1   as=0.51p   ad=0.51p   ps=3.68u     pd=3.68u $ VCS diode, W/L = 0.375 at 3 uA; VCS less the Vgs of XM14 sets the sinks' drain (design review, finding M4)
XR1    IB    CMB   VSS  rppd w=0.5u  l=2u $ CMB carries no DC current, so it sits at the sink bias

.ends ota1
