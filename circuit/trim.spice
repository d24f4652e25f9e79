* ------------------------------------------------------------------------------
* trim.spice    six-bit offset trim array on the first summing nodes
* ------------------------------------------------------------------------------

.subckt trim_inv VDD VSS A Y
XM1    Y     A     VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u $ small logic, the trim inputs hold still within a search step
XM2    Y     A     VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u   pd=1.88u $ twice the NMOS for even edges
.ends trim_inv

.subckt trim_nand2 VDD VSS A B Y
XM1    Y     A     X     VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u   pd=1.88u $ series NMOS, twice the inverter's
XM2    X     B     VSS   VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u   pd=1.88u
XM3    Y     A     VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u   pd=1.88u $ parallel pull-up, as wide as each series NMOS
XM4    Y     B     VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u   pd=1.88u
.ends trim_nand2

.subckt trim_nor2 VDD VSS A B Y
XM1    Y     A     VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XM2    Y     B     VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XM3    X     A     VDD   VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u   pd=3.08u $ series pull-up pair, each twice the inverter's PMOS
XM4    Y     B     X     VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u   pd=3.08u
.ends trim_nor2

.subckt trim VDD VSS SUMP SUMN VCM VCMI VTP VTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
+ TSIGN TMAG0 TMAG1 TMAG2 TMAG3 TMAG4 TMAG5

* control buffers
XI1    VDD VSS TSIGN SIGNB trim_inv
XI2    VDD VSS SIGNB SIGNX trim_inv
XI3     VDD VSS TMAG0 MAGB0 trim_inv
XI4     VDD VSS MAGB0 MAG0 trim_inv
XI5     VDD VSS TMAG1 MAGB1 trim_inv
XI6     VDD VSS MAGB1 MAG1 trim_inv
XI7     VDD VSS TMAG2 MAGB2 trim_inv
XI8     VDD VSS MAGB2 MAG2 trim_inv
XI9     VDD VSS TMAG3 MAGB3 trim_inv
XI10    VDD VSS MAGB3 MAG3 trim_inv
XI11    VDD VSS TMAG4 MAGB4 trim_inv
XI12    VDD VSS MAGB4 MAG4 trim_inv
XI13    VDD VSS TMAG5 MAGB5 trim_inv
XI14    VDD VSS MAGB5 MAG5 trim_inv

* While bit 5 is off, the units of bit 4 join the summing node in phase 2 even
* when they do not step, with their bottom plates held at VCM. A joined unit
* carries the OTA offset as well as its trim, so the codes of one bit alone
* then differ from code 32 by at most 16 joined units in place of 32, which
* halves that offset's share in the bit weights for half the kT/C that a
* constant count would add.
XG9    VDD VSS MAGB4 MAG5 CONN4 trim_nand2 $ joins while active or while bit 5 is off
XG10   VDD VSS MAG4 MAG5 ZERO4 trim_nor2 $ joins with a zero step
XI23   VDD VSS CONN4 CONNB4 trim_inv
XI24   VDD VSS ZERO4 ZEROB4 trim_inv

* tap select and shared plates, P side
XMP1   TAPP  SIGNB VTN   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u $ VTN for TSIGN = 0
XMP2   TAPP  SIGNX VTN   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u $ twice the NMOS, for an even on-resistance near VCM
XMP3   TAPP  SIGNX VTP   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMP4   TAPP  SIGNB VTP   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMP5   BOTP  PH1   VCM   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u $ shared bottom-plate switch, carries up to 63 units (1.75 pF)
XMP6   BOTP  PH1B  VCM   VDD  sg13_lv_pmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u $ twice the NMOS
XMP7   BOTP  PH2   TAPP  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMP8   BOTP  PH2B  TAPP  VDD  sg13_lv_pmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMP9   TOPP  PH1E  VCMI  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMP10  TOPP  PH2E  SUMP  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XCWP1  BOTP  VSS   cparasitic c=30f $ 150 um of wire along the array
XCWP2  TOPP  VSS   cparasitic c=20f $ 100 um of wire along the array

* binary units, P side
XMP11  UTP0  MAG0  TOPP  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u $ top plate joins only while active
XMP12  UBP0  MAGB0 BOTP  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u $ bottom plate of a bit, a PMOS alone as BOTP stays within 23 mV of VCM; 1 um to bit 3, doubled for bits 4 and 5
XMP13  UTP0  MAGB0 VCMI  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u $ holds an idle top plate at VCMI
XMP14  UTP1  MAG1  TOPP  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMP15  UBP1  MAGB1 BOTP  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMP16  UTP1  MAGB1 VCMI  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XMP17  UTP2  MAG2  TOPP  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMP18  UBP2  MAGB2 BOTP  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMP19  UTP2  MAGB2 VCMI  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XMP20  UTP3  MAG3  TOPP  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMP21  UBP3  MAGB3 BOTP  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMP22  UTP3  MAGB3 VCMI  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XMP23  UTP4  CONN4  TOPP  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u $ joins while active or while bit 5 is off
XMP24  UBP4  MAGB4 BOTP  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMP25  UTP4  CONNB4 VCMI  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XMPZ4A  UBP4  ZERO4 VCM   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u $ holds a joined idle bottom plate at VCM
XMPZ4B  UBP4  ZEROB4 VCM  VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u   pd=1.88u
XMP26  UTP5  MAG5  TOPP  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMP27  UBP5  MAGB5 BOTP  VDD  sg13_lv_pmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMP28  UTP5  MAGB5 VCMI  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XCP0_0 UTP0  UBP0  cap_cmim w=4.25u  l=4.25u $ unit, 27.8 fF: 22.5 mV a side against the 2.5 pF of Cs1 gives 0.5 mV at the input (row trim_step)
XCP1_0 UTP1  UBP1  cap_cmim w=4.25u  l=4.25u
XCP1_1 UTP1  UBP1  cap_cmim w=4.25u  l=4.25u
XCP2_0 UTP2  UBP2  cap_cmim w=4.25u  l=4.25u
XCP2_1 UTP2  UBP2  cap_cmim w=4.25u  l=4.25u
XCP2_2 UTP2  UBP2  cap_cmim w=4.25u  l=4.25u
XCP2_3 UTP2  UBP2  cap_cmim w=4.25u  l=4.25u
XCP3_0 UTP3  UBP3  cap_cmim w=4.25u  l=4.25u
XCP3_1 UTP3  UBP3  cap_cmim w=4.25u  l=4.25u
XCP3_2 UTP3  UBP3  cap_cmim w=4.25u  l=4.25u
XCP3_3 UTP3  UBP3  cap_cmim w=4.25u  l=4.25u
XCP3_4 UTP3  UBP3  cap_cmim w=4.25u  l=4.25u
XCP3_5 UTP3  UBP3  cap_cmim w=4.25u  l=4.25u
XCP3_6 UTP3  UBP3  cap_cmim w=4.25u  l=4.25u
XCP3_7 UTP3  UBP3  cap_cmim w=4.25u  l=4.25u
XCP4_0 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_1 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_2 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_3 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_4 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_5 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_6 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_7 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_8 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_9 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_10 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_11 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_12 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_13 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_14 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP4_15 UTP4  UBP4  cap_cmim w=4.25u  l=4.25u
XCP5_0 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_1 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_2 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_3 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_4 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_5 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_6 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_7 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_8 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_9 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_10 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_11 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_12 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_13 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_14 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_15 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_16 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_17 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_18 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_19 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_20 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_21 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_22 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_23 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_24 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_25 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_26 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_27 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_28 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_29 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_30 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u
XCP5_31 UTP5  UBP5  cap_cmim w=4.25u  l=4.25u

* tap select and shared plates, N side
XMN1   TAPN  SIGNB VTP   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u $ VTP for TSIGN = 0
XMN2   TAPN  SIGNX VTP   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN3   TAPN  SIGNX VTN   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMN4   TAPN  SIGNB VTN   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN5   BOTN  PH1   VCM   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN6   BOTN  PH1B  VCM   VDD  sg13_lv_pmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMN7   BOTN  PH2   TAPN  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN8   BOTN  PH2B  TAPN  VDD  sg13_lv_pmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMN9   TOPN  PH1E  VCMI  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMN10  TOPN  PH2E  SUMN  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XCWN1  BOTN  VSS   cparasitic c=30f $ 150 um of wire along the array
XCWN2  TOPN  VSS   cparasitic c=20f $ 100 um of wire along the array

* binary units, N side
XMN11  UTN0  MAG0  TOPN  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u $ top plate joins only while active
XMN12  UBN0  MAGB0 BOTN  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMN13  UTN0  MAGB0 VCMI  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u $ holds an idle top plate at VCMI
XMN14  UTN1  MAG1  TOPN  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMN15  UBN1  MAGB1 BOTN  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMN16  UTN1  MAGB1 VCMI  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XMN17  UTN2  MAG2  TOPN  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMN18  UBN2  MAGB2 BOTN  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMN19  UTN2  MAGB2 VCMI  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XMN20  UTN3  MAG3  TOPN  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMN21  UBN3  MAGB3 BOTN  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMN22  UTN3  MAGB3 VCMI  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XMN23  UTN4  CONN4  TOPN  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMN24  UBN4  MAGB4 BOTN  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN25  UTN4  CONNB4 VCMI  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XMNZ4A  UBN4  ZERO4 VCM   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XMNZ4B  UBN4  ZEROB4 VCM  VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u   pd=1.88u
XMN26  UTN5  MAG5  TOPN  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN27  UBN5  MAGB5 BOTN  VDD  sg13_lv_pmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMN28  UTN5  MAGB5 VCMI  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XCN0_0 UTN0  UBN0  cap_cmim w=4.25u  l=4.25u
XCN1_0 UTN1  UBN1  cap_cmim w=4.25u  l=4.25u
XCN1_1 UTN1  UBN1  cap_cmim w=4.25u  l=4.25u
XCN2_0 UTN2  UBN2  cap_cmim w=4.25u  l=4.25u
XCN2_1 UTN2  UBN2  cap_cmim w=4.25u  l=4.25u
XCN2_2 UTN2  UBN2  cap_cmim w=4.25u  l=4.25u
XCN2_3 UTN2  UBN2  cap_cmim w=4.25u  l=4.25u
XCN3_0 UTN3  UBN3  cap_cmim w=4.25u  l=4.25u
XCN3_1 UTN3  UBN3  cap_cmim w=4.25u  l=4.25u
XCN3_2 UTN3  UBN3  cap_cmim w=4.25u  l=4.25u
XCN3_3 UTN3  UBN3  cap_cmim w=4.25u  l=4.25u
XCN3_4 UTN3  UBN3  cap_cmim w=4.25u  l=4.25u
XCN3_5 UTN3  UBN3  cap_cmim w=4.25u  l=4.25u
XCN3_6 UTN3  UBN3  cap_cmim w=4.25u  l=4.25u
XCN3_7 UTN3  UBN3  cap_cmim w=4.25u  l=4.25u
XCN4_0 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_1 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_2 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_3 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_4 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_5 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_6 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_7 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_8 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_9 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_10 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_11 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_12 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_13 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_14 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN4_15 UTN4  UBN4  cap_cmim w=4.25u  l=4.25u
XCN5_0 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_1 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_2 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_3 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_4 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_5 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_6 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_7 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_8 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_9 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_10 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_11 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_12 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_13 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_14 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_15 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_16 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_17 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_18 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_19 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_20 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_21 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_22 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_23 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_24 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_25 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_26 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_27 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_28 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_29 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_30 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u
XCN5_31 UTN5  UBN5  cap_cmim w=4.25u  l=4.25u

.ends trim
