* ------------------------------------------------------------------------------
* ota2.spice    folded-cascode OTA of the second integrator
* ------------------------------------------------------------------------------

.subckt ota2 VDD VSS INP INN OUTP OUTN CMC CMB IB

* input pair and tail
XM1   tail   vbp    VDD    VDD   sg13_lv_pmos w=32u l=1u ng=8 as=6p ad=4.8p ps=23u pd=18.4u $ tail, four units of XM16
XM2   foldn  INP    tail   tail  sg13_lv_pmos w=16u l=0.5u ng=4 as=3.6p ad=2.4p ps=13.8u pd=9.2u $ input pair, bulk on its source for headroom at VCMI
XM3   foldp  INN    tail   tail  sg13_lv_pmos w=16u l=0.5u ng=4 as=3.6p ad=2.4p ps=13.8u pd=9.2u

* folding sinks
XM4   foldn  IB     VSS    VSS   sg13_lv_nmos w=16u l=2u ng=4 as=3.6p ad=2.4p ps=13.8u pd=9.2u $ fixed sink, twice XM14
XM5   foldp  IB     VSS    VSS   sg13_lv_nmos w=16u l=2u ng=4 as=3.6p ad=2.4p ps=13.8u pd=9.2u
XM6   foldn  CMC    VSS    VSS   sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ CMC steers about a fifth of the sink
XM7   foldp  CMC    VSS    VSS   sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u

* cascodes and top sources
XM8   OUTN   vcn    foldn  VSS   sg13_lv_nmos w=16u l=1u ng=4 as=3.6p ad=2.4p ps=13.8u pd=9.2u $ NMOS cascode, wide for a low Vdsat on fold nodes near 0.25 V
XM9   OUTP   vcn    foldp  VSS   sg13_lv_nmos w=16u l=1u ng=4 as=3.6p ad=2.4p ps=13.8u pd=9.2u
XM10  OUTN   vcp    srcn   VDD   sg13_lv_pmos w=16u l=1u ng=4 as=3.6p ad=2.4p ps=13.8u pd=9.2u $ PMOS cascode, wide for a low Vdsat below the top sources
XM11  OUTP   vcp    srcp   VDD   sg13_lv_pmos w=16u l=1u ng=4 as=3.6p ad=2.4p ps=13.8u pd=9.2u
XM12  srcn   vbp    VDD    VDD   sg13_lv_pmos w=24u l=1u ng=6 as=4.8p ad=3.6p ps=18.4u pd=13.8u $ three units of XM16
XM13  srcp   vbp    VDD    VDD   sg13_lv_pmos w=24u l=1u ng=6 as=4.8p ad=3.6p ps=18.4u pd=13.8u

* bias
XM14  IB     IB     VSS    VSS   sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u $ bias diode, IB2 in
XM15  vbp    IB     VSS    VSS   sg13_lv_nmos w=3.2u l=2u ng=1 as=0.96p ad=0.96p ps=3.8u pd=3.8u $ narrowed by a fifth against DIBL at its high drain voltage
XM16  vbp    vbp    VDD    VDD   sg13_lv_pmos w=8u l=1u ng=2 as=2.4p ad=1.2p ps=9.2u pd=4.6u $ PMOS diode, the unit that the tail and top sources copy
XM17  vcn    vbp    VDD    VDD   sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u $ half a unit into the VCN diode
XM18  vcn    vcn    VSS    VSS   sg13_lv_nmos w=0.5u l=8u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ NMOS cascode gate, fold nodes near 0.25 V
XM19  vcp    IB     VSS    VSS   sg13_lv_nmos w=1.6u l=2u ng=1 as=0.48p ad=0.48p ps=2.2u pd=2.2u $ a fifth of the bias diode's current into the VCP diode
XM20  vcp    vcp    VDD    VDD   sg13_lv_pmos w=0.75u l=3.2u ng=1 as=0.225p ad=0.225p ps=1.35u pd=1.35u $ PMOS cascode gate, 0.13 V across the top sources
XM21  CMB    vbp    VDD    VDD   sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u
XM22  CMB    CMB    VSS    VSS   sg13_lv_nmos w=1.6u l=1u ng=1 as=0.48p ad=0.48p ps=2.2u pd=2.2u $ CMB, replica of XM6 at half current

.ends ota2
