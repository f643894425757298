* a finger whose parameter lost its value
.subckt pair inp foldn tail
X0 tail inp foldn tail sg13_lv_pmos ad=1.68p pd w=8u l=0.3u
.ends pair
