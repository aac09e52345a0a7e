* Two cells of an extracted array, written here for the finger merge tests
.subckt array dr0 dr1 drain vcas vdrv vss
X0 xcell0_mid xcell0_gate vss vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.1p ps=1u w=1.2u l=0.13u pre_layout=0
X1 vss xcell0_gate xcell0_mid vss sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=2.5u w=1.2u l=0.13u pre_layout=0
X2 xcell0_mid xcell0_gate vss vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.1p ps=1u w=1.2u l=0.13u pre_layout=0
X3 xcell1_mid xcell1_gate vss vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.1p ps=1u w=1.2u l=0.13u pre_layout=0
X4 xcell0_tail drain vss rppd l=0.5u w=1u
X5 drain xcell0_tail vss rppd l=0.5u w=1u
X6 xcell0_gate dr0 vdrv vdrv sg13_lv_pmos ad=59f pd=0.74u as=59f ps=0.74u
+ w=0.2u l=0.13u pre_layout=0
Cw0 xcell0_mid vss 1.5e-15
Cw1 drain vss 2.4e-13
.ends array
