* ------------------------------------------------------------------------------
* extracted.spice    extracted-style int1_sc for the noise tests
* ------------------------------------------------------------------------------

.subckt int1_sc VDD VSS INP INN SUMP SUMN OUTP OUTN
X0 TOPP BOTP cap_cmim w=40e-6 l=40e-6
C0 TOPP BOTP 2.5f
C1 TOPP VSS 8f
C2 TOPP a_120_45# 1.0f
C3 BOTP VSS 35f
X1 TOPN BOTN cap_cmim w=40e-6 l=40e-6
C4 TOPN BOTN 2.5f
C5 TOPN VSS c=9f
C6 SUMP OUTP 4.99p
X2 TOPP PH2E SUMP VSS sg13_lv_nmos w=4e-6 l=0.13e-6
.ends int1_sc
