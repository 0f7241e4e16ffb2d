* two units of one pair device, one drawn the other way round, a dummy, and a device of another width
.subckt pair vdd vss in out
X0 out in tail vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.3u pre_layout=0
X1 tail in out vdd sg13_lv_pmos ad=3p pd=4u as=1p ps=2u w=10u l=0.3u pre_layout=0
X2 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.3u pre_layout=0
X3 out in tail vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=5u l=0.3u pre_layout=0
C0 out vss 2.5e-15
.ends pair
