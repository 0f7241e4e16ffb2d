.subckt bias vdd vss iref en ib_ca ib_comp ib_pwm vcmi vcmr vcm

* enable
xenable_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenable_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* reference sink, stays on so the iref pin is always defined
* the stacked diode cascodes the copy, so iref sits near 2 vgs
xreference_top iref iref reference vss sg13_lv_nmos w=2u l=0.5u
xreference reference reference vss vss sg13_lv_nmos w=8u l=2u ng=8 ; gm/id 13 at l 2u, table nmos

* copy into the pmos mirror
xcopy copy reference vss vss sg13_lv_nmos w=4u l=2u ng=4 ; half, 5 ua
xcopy_cascode copy_top iref copy vss sg13_lv_nmos w=1u l=0.5u
xcopy_switch pgate en copy_top vss sg13_lv_nmos w=1u l=0.13u
xpmos_diode pgate pgate vdd vdd sg13_lv_pmos w=15u l=2u ng=3 ; gm/id 14 at l 2u, table pmos, low vsg for ss headroom
xpmos_off pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u

* block currents
xout_ca ib_ca pgate vdd vdd sg13_lv_pmos w=30u l=2u ng=6
xout_comp ib_comp pgate vdd vdd sg13_lv_pmos w=30u l=2u ng=6
xout_pwm ib_pwm pgate vdd vdd sg13_lv_pmos w=30u l=2u ng=6

* vcmr, 4.5k thevenin for the cf reset charge
xvcmr_top vcmr_hi enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; about 60 ohm, 0.2% low
xvcmr_upper vcmr_hi vcmr vss rppd w=1u l=33.6u ; shorter by the switch
xvcmr_lower vcmr vss vss rppd w=1u l=34u

* vcm, 25k thevenin, settles the ramp reset charge within six of the eight reset ticks
xvcm_top vcm_hi enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xvcm_upper vcm_hi vcm vss rppd w=0.5u l=94u ; shorter by the switch
xvcm_lower vcm vss vss rppd w=0.5u l=94.3u
* decoupling, 40 pf: the compensator's input plates take
* charge from vcm each frame; the cap absorbs it, 1 us to recover
xvcm_cap1 vcm vss cap_cmim w=73u l=73u
xvcm_cap2 vcm vss cap_cmim w=73u l=73u
xvcm_cap3 vcm vss cap_cmim w=73u l=73u
xvcm_cap4 vcm vss cap_cmim w=73u l=73u
xvcm_cap5 vcm vss cap_cmim w=73u l=73u

* vcmi, a quarter of vdd from four equal units, 20k thevenin
* with the idle plate (up to 310 pf) and the decoupling, tau is about 7 us
xvcmi_top vcmi_hi enb vdd vdd sg13_lv_pmos w=4u l=0.13u
xvcmi_unit1 vcmi_hi vcmi_a vss rppd w=0.5u l=49.3u ; shorter by the switch
xvcmi_unit2 vcmi_a vcmi_b vss rppd w=0.5u l=50.4u
xvcmi_unit3 vcmi_b vcmi vss rppd w=0.5u l=50.4u
xvcmi_unit4 vcmi vss vss rppd w=0.5u l=50.4u
* decoupling, 40 pf, holds vcmi while the select switches have no plate on it
xvcmi_cap1 vcmi vss cap_cmim w=73u l=73u
xvcmi_cap2 vcmi vss cap_cmim w=73u l=73u
xvcmi_cap3 vcmi vss cap_cmim w=73u l=73u
xvcmi_cap4 vcmi vss cap_cmim w=73u l=73u
xvcmi_cap5 vcmi vss cap_cmim w=73u l=73u

* estimated wire load
cw_iref iref vss 10f
cw_reference reference vss 5f
cw_pgate pgate vss 20f
cw_vcmr vcmr vss 20f
cw_vcm vcm vss 20f
cw_vcmi vcmi vss 10f

.ends bias
