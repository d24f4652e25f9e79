* ------------------------------------------------------------------------------
* summer.spice    passive feed-forward summer at the comparator input
* ------------------------------------------------------------------------------

.subckt summer VDD VSS INP INN X1P X1N X2P X2N VCM PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+ YP YN

* input plates to the signals
XM1   INP    PH1    bup    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM2   INP    PH1B   bup    VDD   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ twice the NMOS, for an even on-resistance at mid-rail
XM3   INN    PH1    bun    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM4   INN    PH1B   bun    VDD   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM5   X1P    PH1    b1p    VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ twice the u gate, for the 0.48 and 0.96 pF plates
XM6   X1P    PH1B   b1p    VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u $ twice the NMOS, for an even on-resistance at mid-rail
XM7   X1N    PH1    b1n    VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM8   X1N    PH1B   b1n    VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u
XM9   X2P    PH1    b2p    VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM10  X2P    PH1B   b2p    VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u
XM11  X2N    PH1    b2n    VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM12  X2N    PH1B   b2n    VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u

* input plates to VCM
XM13  bup    PH2    VCM    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM14  bup    PH2B   VCM    VDD   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM15  bun    PH2    VCM    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM16  bun    PH2B   VCM    VDD   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM17  b1p    PH2    VCM    VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM18  b1p    PH2B   VCM    VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u
XM19  b1n    PH2    VCM    VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM20  b1n    PH2B   VCM    VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u
XM21  b2p    PH2    VCM    VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM22  b2p    PH2B   VCM    VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u
XM23  b2n    PH2    VCM    VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM24  b2n    PH2B   VCM    VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u

* top plate reset
XM25  YP     PH2E   VCM    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u $ early phase, so the top plate opens before the input plates move
XM26  YP     PH2EB  VCM    VDD   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM27  YN     PH2E   VCM    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM28  YN     PH2EB  VCM    VDD   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u

* capacitors, 60 fF units
XC1    YP     bup    cap_cmim w=6.27u l=6.27u $ u, one unit
XC2    YP     b1p    cap_cmim w=6.27u l=6.27u $ x1, 2/a1 = 8 units
XC3    YP     b1p    cap_cmim w=6.27u l=6.27u
XC4    YP     b1p    cap_cmim w=6.27u l=6.27u
XC5    YP     b1p    cap_cmim w=6.27u l=6.27u
XC6    YP     b1p    cap_cmim w=6.27u l=6.27u
XC7    YP     b1p    cap_cmim w=6.27u l=6.27u
XC8    YP     b1p    cap_cmim w=6.27u l=6.27u
XC9    YP     b1p    cap_cmim w=6.27u l=6.27u
XC10   YP     b2p    cap_cmim w=6.27u l=6.27u $ x2, 1/(a1 a2) = 16 units
XC11   YP     b2p    cap_cmim w=6.27u l=6.27u
XC12   YP     b2p    cap_cmim w=6.27u l=6.27u
XC13   YP     b2p    cap_cmim w=6.27u l=6.27u
XC14   YP     b2p    cap_cmim w=6.27u l=6.27u
XC15   YP     b2p    cap_cmim w=6.27u l=6.27u
XC16   YP     b2p    cap_cmim w=6.27u l=6.27u
XC17   YP     b2p    cap_cmim w=6.27u l=6.27u
XC18   YP     b2p    cap_cmim w=6.27u l=6.27u
XC19   YP     b2p    cap_cmim w=6.27u l=6.27u
XC20   YP     b2p    cap_cmim w=6.27u l=6.27u
XC21   YP     b2p    cap_cmim w=6.27u l=6.27u
XC22   YP     b2p    cap_cmim w=6.27u l=6.27u
XC23   YP     b2p    cap_cmim w=6.27u l=6.27u
XC24   YP     b2p    cap_cmim w=6.27u l=6.27u
XC25   YP     b2p    cap_cmim w=6.27u l=6.27u
XC26   YN     bun    cap_cmim w=6.27u l=6.27u
XC27   YN     b1n    cap_cmim w=6.27u l=6.27u
XC28   YN     b1n    cap_cmim w=6.27u l=6.27u
XC29   YN     b1n    cap_cmim w=6.27u l=6.27u
XC30   YN     b1n    cap_cmim w=6.27u l=6.27u
XC31   YN     b1n    cap_cmim w=6.27u l=6.27u
XC32   YN     b1n    cap_cmim w=6.27u l=6.27u
XC33   YN     b1n    cap_cmim w=6.27u l=6.27u
XC34   YN     b1n    cap_cmim w=6.27u l=6.27u
XC35   YN     b2n    cap_cmim w=6.27u l=6.27u
XC36   YN     b2n    cap_cmim w=6.27u l=6.27u
XC37   YN     b2n    cap_cmim w=6.27u l=6.27u
XC38   YN     b2n    cap_cmim w=6.27u l=6.27u
XC39   YN     b2n    cap_cmim w=6.27u l=6.27u
XC40   YN     b2n    cap_cmim w=6.27u l=6.27u
XC41   YN     b2n    cap_cmim w=6.27u l=6.27u
XC42   YN     b2n    cap_cmim w=6.27u l=6.27u
XC43   YN     b2n    cap_cmim w=6.27u l=6.27u
XC44   YN     b2n    cap_cmim w=6.27u l=6.27u
XC45   YN     b2n    cap_cmim w=6.27u l=6.27u
XC46   YN     b2n    cap_cmim w=6.27u l=6.27u
XC47   YN     b2n    cap_cmim w=6.27u l=6.27u
XC48   YN     b2n    cap_cmim w=6.27u l=6.27u
XC49   YN     b2n    cap_cmim w=6.27u l=6.27u
XC50   YN     b2n    cap_cmim w=6.27u l=6.27u

* wires
XCW1   YP     VSS    cparasitic c=10f $ 50 um to the comparator
XCW2   YN     VSS    cparasitic c=10f $ 50 um to the comparator

.ends summer
