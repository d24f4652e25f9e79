* fingers.spice    made-up extracted cell with split and turned fingers
.subckt pair VDD VSS INP OUT TAIL
X0 out INP tail tail sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=1.6u pre_layout=0
X1 tail INP out tail sg13_lv_pmos ad=3p pd=8u as=5p ps=12u w=10u l=1.6u pre_layout=0
X2 out INP tail tail sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.8u pre_layout=0
X3 mid VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=16u ng=2 pre_layout=0
X4 out VSS mid VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=16u pre_layout=0
X5 out tail VSS rppd l=42u w=0.5u
C0 out VSS 1.5e-15
.ends pair
