* ------------------------------------------------------------------------------
* int2_sc.spice    switches and capacitors of the second integrator
* ------------------------------------------------------------------------------

.subckt int2_sc VDD VSS INP INN VCM VCMI SUMP SUMN OUTP OUTN CMC CMB PH1 PH1B PH1E PH1EB
+ PH2 PH2B PH2E PH2EB RSTI

* input gates
XM1   INP    PH1    platep VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ x1 swings 0.4 to 0.8 V, so both halves are needed at 1.08 V
XM2   INP    PH1B   platep VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u $ twice the NMOS, for an even on-resistance over the swing of x1
XM3   INN    PH1    platen VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM4   INN    PH1B   platen VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u

* input plates to VCM
XM5   platep PH2    VCM    VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM6   platep PH2B   VCM    VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u
XM7   platen PH2    VCM    VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM8   platen PH2B   VCM    VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u

* top plates
XM9   topp   PH1E   VCMI   VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ opens first and sets the sampling instant
XM10  topn   PH1E   VCMI   VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM11  topp   PH2    SUMP   VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM12  topn   PH2    SUMN   VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u

* reset
XM13  rstb   RSTI   VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ first inverter on the control input
XM14  rstb   RSTI   VDD    VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u $ twice the NMOS for even edges
XM15  rst    rstb   VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u
XM16  rst    rstb   VDD    VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM17  SUMP   rst    VCMI   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u $ reset switch, has all of RSTI to settle
XM18  SUMN   rst    VCMI   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM19  OUTP   rst    VCM    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM20  OUTP   rstb   VCM    VDD   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u $ twice the NMOS; at 0.6 V both halves are needed at 1.08 V
XM21  OUTN   rst    VCM    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM22  OUTN   rstb   VCM    VDD   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=2.6u pd=2.6u
XM40  CMC    rst    CMB    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u $ holds CMC at its replica while the outputs are pinned

* common-mode feedback
XM23  crop   PH1    VCM    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u
XM24  crop   PH1B   VCM    VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM25  crop   PH2    OUTP   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u
XM26  crop   PH2B   OUTP   VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM27  crcp   PH1    CMB    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u
XM28  crcp   PH2    CMC    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u
XM29  cron   PH1    VCM    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u
XM30  cron   PH1B   VCM    VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM31  cron   PH2    OUTN   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u
XM32  cron   PH2B   OUTN   VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
XM33  crcn   PH1    CMB    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u
XM34  crcn   PH2    CMC    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.1u pd=1.1u

* capacitors, 250 fF units
XC1    topp   platep cap_cmim w=12.86u l=12.86u $ Cs2
XC2    topn   platen cap_cmim w=12.86u l=12.86u
XC3    SUMP   OUTP   cap_cmim w=12.86u l=12.86u $ Ci2, four units, a2 = 1/4 keeps x2 near 0.22 V a side at -0.5 dBFS
XC4    SUMP   OUTP   cap_cmim w=12.86u l=12.86u
XC11   SUMP   OUTP   cap_cmim w=12.86u l=12.86u
XC12   SUMP   OUTP   cap_cmim w=12.86u l=12.86u
XC5    SUMN   OUTN   cap_cmim w=12.86u l=12.86u
XC6    SUMN   OUTN   cap_cmim w=12.86u l=12.86u
XC13   SUMN   OUTN   cap_cmim w=12.86u l=12.86u
XC14   SUMN   OUTN   cap_cmim w=12.86u l=12.86u

* Cc is 100 fF so that the CMC divider stays near 0.9 against the gate and wire
* load of CMC. Cr is half of Cc, so a common-mode error shrinks by about a third
* each cycle and has settled well within RSTI.
XC7    CMC    OUTP   cap_cmim w=8.11u l=8.11u $ Cc 100 fF
XC8    CMC    OUTN   cap_cmim w=8.11u l=8.11u
XC9    crcp   crop   cap_cmim w=5.72u l=5.72u $ Cr 50 fF
XC10   crcn   cron   cap_cmim w=5.72u l=5.72u

* wires
XCW1   SUMP   VSS    cparasitic c=8f $ 40 um
XCW2   SUMN   VSS    cparasitic c=8f $ 40 um
XCW3   OUTP   VSS    cparasitic c=20f $ 100 um to the summer
XCW4   OUTN   VSS    cparasitic c=20f $ 100 um to the summer
XCW5   CMC    VSS    cparasitic c=5f $ 30 um

.ends int2_sc
