* ------------------------------------------------------------------------------
* int1_sc.spice    switches and capacitors of the first integrator
* ------------------------------------------------------------------------------

.subckt int1_sc_inv VDD VSS A Y
XM1    Y     A     VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u $ small logic, the switch gates it drives settle within a phase
XM2    Y     A     VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u   pd=1.88u $ twice the NMOS for even edges
.ends int1_sc_inv

.subckt int1_sc_nor2 VDD VSS A B Y
XM1    Y     A     VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XM2    Y     B     VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
XM3    X     A     VDD   VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u   pd=3.08u $ series pull-up pair, each twice the inverter's PMOS
XM4    Y     B     X     VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u   pd=3.08u
.ends int1_sc_nor2

.subckt int1_sc VDD VSS INP INN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN CMC CMB
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB D DB CAL RSTI

* control buffers and phase gating
XI1    VDD VSS CAL CALB int1_sc_inv
XI2    VDD VSS CALB CALX int1_sc_inv
XI3    VDD VSS RSTI RSTB int1_sc_inv
XI4    VDD VSS RSTB RSTX int1_sc_inv
XG1    VDD VSS PH1B CALX GIN int1_sc_nor2 $ input gates in phase 1 without CAL
XI5    VDD VSS GIN GINB int1_sc_inv
XG2    VDD VSS PH1B CALB GCAL int1_sc_nor2 $ VCM short in phase 1 with CAL
XI6    VDD VSS GCAL GCALB int1_sc_inv

* sampling branch, P side
XCSP_0 TOPP  BOTP  cap_cmim w=20.36u l=20.36u $ Cs1, 4 units of 0.625 pF in the common-centroid array
XCSP_1 TOPP  BOTP  cap_cmim w=20.36u l=20.36u
XCSP_2 TOPP  BOTP  cap_cmim w=20.36u l=20.36u
XCSP_3 TOPP  BOTP  cap_cmim w=20.36u l=20.36u
XMP1   BOTP  GIN   INP   VSS  sg13_lv_nmos w=8u    l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u $ input gate, 4x the first cut for 17 bits at mid-rail at ss_cold
XMP2   BOTP  GINB  INP   VDD  sg13_lv_pmos w=16u   l=0.13u ng=2  as=5.44p  ad=3.04p  ps=33.36u  pd=16.76u $ twice the NMOS, for an even on-resistance over 0.35 to 0.85 V
XMP3   BOTP  GCAL  VCM   VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u $ CAL short, VCM is mid-rail too
XMP4   BOTP  GCALB VCM   VDD  sg13_lv_pmos w=8u    l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
XMP5   TOPP  PH1E  VCMI  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u $ top plate to VCMI (0.4 V), an NMOS alone; the early phase sets the sampling instant
XMP6   TOPP  PH2E  SUMP  VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMP7   DACP  DB    VREFP VDD  sg13_lv_pmos w=8u    l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u $ VREFP for D = 1
XMP8   DACP  DB    VREFN VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMP9   BOTP  PH2   DACP  VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMP10  BOTP  PH2B  DACP  VDD  sg13_lv_pmos w=8u    l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u

* integrating capacitor and reset, P side
XCIP_0  SUMP  OUTP  cap_cmim w=20.36u l=20.36u $ Ci1, 16 units, a1 = 1/4 halves x1 for swing at 1.08 V
XCIP_1  SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_2  SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_3  SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_4  SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_5  SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_6  SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_7  SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_8  SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_9  SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_10 SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_11 SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_12 SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_13 SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_14 SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XCIP_15 SUMP  OUTP  cap_cmim w=20.36u l=20.36u
XMP11  SUMP  RSTX  VCMI  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMP12  OUTP  RSTX  VCM   VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMP13  OUTP  RSTB  VCM   VDD  sg13_lv_pmos w=8u    l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u

* common-mode feedback, P side
XCCP   OUTP  CMC   cap_cmim w=12.86u l=12.86u $ Cc, top plate on the output
XCRP   CRTP  CRBP  cap_cmim w=6.27u  l=6.27u $ Cr about 60 fF, a quarter of Cc, so each cycle removes about a fifth of a common-mode error
XMP14  CRBP  PH1   VCM   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u $ CMFB switches carry only Cr
XMP15  CRTP  PH1   CMB   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMP16  CRBP  PH2   OUTP  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMP17  CRBP  PH2B  OUTP  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u $ OUTP reaches 0.8 V, where the NMOS alone is nearly off at 1.08 V
XMP18  CRTP  PH2   CMC   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u

* sampling branch, N side
XCSN_0 TOPN  BOTN  cap_cmim w=20.36u l=20.36u
XCSN_1 TOPN  BOTN  cap_cmim w=20.36u l=20.36u
XCSN_2 TOPN  BOTN  cap_cmim w=20.36u l=20.36u
XCSN_3 TOPN  BOTN  cap_cmim w=20.36u l=20.36u
XMN1   BOTN  GIN   INN   VSS  sg13_lv_nmos w=8u    l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
XMN2   BOTN  GINB  INN   VDD  sg13_lv_pmos w=16u   l=0.13u ng=2  as=5.44p  ad=3.04p  ps=33.36u  pd=16.76u
XMN3   BOTN  GCAL  VCM   VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMN4   BOTN  GCALB VCM   VDD  sg13_lv_pmos w=8u    l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
XMN5   TOPN  PH1E  VCMI  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN6   TOPN  PH2E  SUMN  VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMN7   DACN  D     VREFP VDD  sg13_lv_pmos w=8u    l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u $ VREFP for D = 0
XMN8   DACN  D     VREFN VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN9   BOTN  PH2   DACN  VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMN10  BOTN  PH2B  DACN  VDD  sg13_lv_pmos w=8u    l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u

* integrating capacitor and reset, N side
XCIN_0  SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_1  SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_2  SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_3  SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_4  SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_5  SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_6  SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_7  SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_8  SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_9  SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_10 SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_11 SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_12 SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_13 SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_14 SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XCIN_15 SUMN  OUTN  cap_cmim w=20.36u l=20.36u
XMN11  SUMN  RSTX  VCMI  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMN12  OUTN  RSTX  VCM   VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XMN13  OUTN  RSTB  VCM   VDD  sg13_lv_pmos w=8u    l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u

* common-mode feedback, N side
XCCN   OUTN  CMC   cap_cmim w=12.86u l=12.86u
XCRN   CRTN  CRBN  cap_cmim w=6.27u  l=6.27u
XMN14  CRBN  PH1   VCM   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMN15  CRTN  PH1   CMB   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMN16  CRBN  PH2   OUTN  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMN17  CRBN  PH2B  OUTN  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMN18  CRTN  PH2   CMC   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u

* CMC starts from its replica level when RSTI is released
XM1    CMC   RSTX  CMB   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u

.ends int1_sc
