.subckt refpair vdd vss vcmi sel_sensor sel_reference mass r1 r2 sum

* select switches, all four alike so that both paths match
* the logic opens one select a half tick before it closes the other
* mass, sum and vcmi sit near 0.3 V, so nmos alone serves;
* w 40u gives 58 ohm at ss, 30 ohm at tt
xsensor_sum mass sel_sensor sum vss sg13_lv_nmos w=40u l=0.13u ng=8
xsensor_idle common sel_sensor vcmi vss sg13_lv_nmos w=40u l=0.13u ng=8
xreference_sum common sel_reference sum vss sg13_lv_nmos w=40u l=0.13u ng=8
xreference_idle mass sel_reference vcmi vss sg13_lv_nmos w=40u l=0.13u ng=8

* matched pair, twenty 7 pF units a side
* separate instances, so that each unit draws its own mismatch
xr1_01 common r1 cap_cmim w=68.26u l=68.26u
xr1_02 common r1 cap_cmim w=68.26u l=68.26u
xr1_03 common r1 cap_cmim w=68.26u l=68.26u
xr1_04 common r1 cap_cmim w=68.26u l=68.26u
xr1_05 common r1 cap_cmim w=68.26u l=68.26u
xr1_06 common r1 cap_cmim w=68.26u l=68.26u
xr1_07 common r1 cap_cmim w=68.26u l=68.26u
xr1_08 common r1 cap_cmim w=68.26u l=68.26u
xr1_09 common r1 cap_cmim w=68.26u l=68.26u
xr1_10 common r1 cap_cmim w=68.26u l=68.26u
xr1_11 common r1 cap_cmim w=68.26u l=68.26u
xr1_12 common r1 cap_cmim w=68.26u l=68.26u
xr1_13 common r1 cap_cmim w=68.26u l=68.26u
xr1_14 common r1 cap_cmim w=68.26u l=68.26u
xr1_15 common r1 cap_cmim w=68.26u l=68.26u
xr1_16 common r1 cap_cmim w=68.26u l=68.26u
xr1_17 common r1 cap_cmim w=68.26u l=68.26u
xr1_18 common r1 cap_cmim w=68.26u l=68.26u
xr1_19 common r1 cap_cmim w=68.26u l=68.26u
xr1_20 common r1 cap_cmim w=68.26u l=68.26u
xr2_01 common r2 cap_cmim w=68.26u l=68.26u
xr2_02 common r2 cap_cmim w=68.26u l=68.26u
xr2_03 common r2 cap_cmim w=68.26u l=68.26u
xr2_04 common r2 cap_cmim w=68.26u l=68.26u
xr2_05 common r2 cap_cmim w=68.26u l=68.26u
xr2_06 common r2 cap_cmim w=68.26u l=68.26u
xr2_07 common r2 cap_cmim w=68.26u l=68.26u
xr2_08 common r2 cap_cmim w=68.26u l=68.26u
xr2_09 common r2 cap_cmim w=68.26u l=68.26u
xr2_10 common r2 cap_cmim w=68.26u l=68.26u
xr2_11 common r2 cap_cmim w=68.26u l=68.26u
xr2_12 common r2 cap_cmim w=68.26u l=68.26u
xr2_13 common r2 cap_cmim w=68.26u l=68.26u
xr2_14 common r2 cap_cmim w=68.26u l=68.26u
xr2_15 common r2 cap_cmim w=68.26u l=68.26u
xr2_16 common r2 cap_cmim w=68.26u l=68.26u
xr2_17 common r2 cap_cmim w=68.26u l=68.26u
xr2_18 common r2 cap_cmim w=68.26u l=68.26u
xr2_19 common r2 cap_cmim w=68.26u l=68.26u
xr2_20 common r2 cap_cmim w=68.26u l=68.26u

* estimated wire load
cw_common common vss 30f
.ends refpair
