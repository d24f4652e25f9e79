* ------------------------------------------------------------------------------
* units.spice    unit-array int1_sc and trim for the noise tests
* ------------------------------------------------------------------------------

.subckt pair TOP BOT
XC1 TOP BOT cap_cmim w=10u l=10u
XC2 TOP BOT cap_cmim w=10u l=10u
.ends pair

.subckt int1_sc VDD VSS SUMP SUMN PH2E
XCSP_0 TOPP BOTP cap_cmim w=20u l=20u
XCSP_1 TOPP BOTP cap_cmim w=20u l=20u
XCSP_2 TOPP BOTP cap_cmim w=20u l=20u
XCSP_3 TOPP BOTP cap_cmim w=20u l=20u
XCWP1  BOTP VSS cparasitic c=40f
XCWP2  TOPP VSS cparasitic c=10f $ wire
XMP6   TOPP PH2E SUMP VSS sg13_lv_nmos w=4u l=0.13u
XCSN_0 TOPN BOTN cap_cmim w=20u l=20u
XCSN_1 TOPN BOTN cap_cmim w=20u l=20u
XCSN_2 TOPN BOTN pair
XCWN2  TOPN VSS cparasitic c=10f
XCIP   SUMP OUTP cap_cmim w=50u l=50u
XCIN   SUMN OUTN cap_cmim w=50u l=50u
.ends int1_sc

.subckt trim VDD VSS SUMP SUMN
XCWP2  TOPP VSS cparasitic c=20f
XCWN2  TOPN VSS cparasitic c=20f
XCP0_0 UTP0 UBP0 cap_cmim w=4u l=4u
XCN0_0 UTN0 UBN0 cap_cmim w=4u l=4u
XCP1_0 UTP1 UBP1 cap_cmim w=4u l=4u
XCP1_1 UTP1 UBP1 cap_cmim w=4u l=4u
XCN1_0 UTN1 UBN1 cap_cmim w=4u l=4u
XCN1_1 UTN1 UBN1 cap_cmim w=4u l=4u
XCP2_0 UTP2 UBP2 cap_cmim w=4u l=4u
XCN2_0 UTN2 UBN2 cap_cmim w=4u l=4u
XCP3_0 UTP3 UBP3 cap_cmim w=4u l=4u
XCN3_0 UTN3 UBN3 cap_cmim w=4u l=4u
XCP4_0 UTP4 UBP4 cap_cmim w=4u l=4u
XCN4_0 UTN4 UBN4 cap_cmim w=4u l=4u
XCP5_0 UTP5 UBP5 cap_cmim w=4u l=4u
XCN5_0 UTN5 UBN5 cap_cmim w=4u l=4u
.ends trim
