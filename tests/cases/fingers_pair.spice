* three fingers of one PMOS, the middle one turned round, a dummy and a MIM
.subckt pair inp foldn tail vdda vss
X0 tail inp foldn tail sg13_lv_pmos ad=1.68p pd=8.42u as=2.28p ps=12.76u w=8u l=0.3u pre_layout=0
X1 foldn inp tail tail sg13_lv_pmos ad=2.28p pd=12.76u as=1.68p ps=8.42u w=8u l=0.3u pre_layout=0
X2 tail inp foldn tail sg13_lv_pmos ad=1.68p pd=8.42u as=2.28p ps=12.76u w=8u l=0.3u pre_layout=0
X3 tail inp foldn tail sg13_lv_pmos ad=1.68p pd=8.42u as=0 ps=0 w=8u l=0.3u pre_layout=0
X4 foldn foldn foldn vss sg13_lv_nmos ad=1.26p pd=6.42u as=0 ps=0 w=6u l=0.3u pre_layout=0
X5 foldn vss cap_cmim l=4.5u w=4.5u
Cw0 foldn tail 1.5e-15
.ends pair
