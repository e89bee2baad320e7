* fingers, extracted by Magic
XA out in tail vss sg13_lv_nmos ad=1p pd=4u as=3p ps=12u w=2u l=0.5u pre_layout=0
XR1 vdd out vss rppd l=10u w=0.5u
+ b=0
XB tail in out vss sg13_lv_nmos ad=5p pd=20u as=1p ps=4u w=2u l=0.5u pre_layout=0
XD out bias tail vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
XE out in tail vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
XC out in tail vss sg13_lv_nmos ad=2p pd=8u as=0.5p ps=2u w=4u l=0.5u ng=2 pre_layout=0
XC1 out vss cap_cmim l=10u w=10u
XQ1 vdd in tail vss npn13g2 nx=2
XF tail in out vss sg13_lv_nmos ad=3p pd=12u as=1p ps=4u w=2u l=1u pre_layout=0
Cw0 out tail 1.5e-15
Cw1 in vss 2.5e-15
Rfloat0 bias 0 1e15
