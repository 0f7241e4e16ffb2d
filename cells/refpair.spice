.subckt refpair vdd vss vcmi sel mass r1 r2 sum

* break-before-make select phases
xsel_bar_n sel_bar sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsel_bar_p sel_bar sel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnor_sensor_n1 sensor_pre sel_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnor_sensor_n2 sensor_pre reference_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnor_sensor_p1 sensor_mid sel_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xnor_sensor_p2 sensor_pre reference_on sensor_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1
xnor_reference_n1 reference_pre sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnor_reference_n2 reference_pre sensor_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnor_reference_p1 reference_mid sel vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xnor_reference_p2 reference_pre sensor_on reference_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsensor_off_n sensor_off sensor_pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsensor_off_p sensor_off sensor_pre vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsensor_on_n sensor_on sensor_off vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xsensor_on_p sensor_on sensor_off vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xreference_off_n reference_off reference_pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xreference_off_p reference_off reference_pre vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xreference_on_n reference_on reference_off vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xreference_on_p reference_on reference_off vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1

* select switches, all four alike so that both paths match
* mass, sum and vcmi sit near 0.3 V, so nmos alone serves;
* w 40u gives 58 ohm at ss, 30 ohm at tt
xsensor_sum mass sensor_on sum vss sg13_lv_nmos w=40u l=0.13u ng=8
xsensor_idle common sensor_on vcmi vss sg13_lv_nmos w=40u l=0.13u ng=8
xreference_sum common reference_on sum vss sg13_lv_nmos w=40u l=0.13u ng=8
xreference_idle mass reference_on vcmi vss sg13_lv_nmos w=40u l=0.13u ng=8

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
