.subckt actuator vdd vact vss req en e1 e2

* core inverters
xreqb_n reqb req vss vss sg13_lv_nmos w=0.5u l=0.13u
xreqb_p reqb req vdd vdd sg13_lv_pmos w=1u l=0.13u
xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* sense edge pulse
xlate1_n late1 req vss vss sg13_lv_nmos w=0.3u l=2u
xlate1_p late1 req vdd vdd sg13_lv_pmos w=0.6u l=2u
xlate2_n late2 late1 vss vss sg13_lv_nmos w=0.3u l=2u
xlate2_p late2 late1 vdd vdd sg13_lv_pmos w=0.6u l=2u
xlate3_n lateb late2 vss vss sg13_lv_nmos w=0.3u l=2u
xlate3_p lateb late2 vdd vdd sg13_lv_pmos w=0.6u l=2u
xpulse_n1 pulseb req pulse_mid1 vss sg13_lv_nmos w=1.5u l=0.13u
xpulse_n2 pulse_mid1 lateb pulse_mid2 vss sg13_lv_nmos w=1.5u l=0.13u
xpulse_n3 pulse_mid2 en vss vss sg13_lv_nmos w=1.5u l=0.13u
xpulse_p1 pulseb req vdd vdd sg13_lv_pmos w=1u l=0.13u
xpulse_p2 pulseb lateb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpulse_p3 pulseb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* watchdog, each sense edge fills the timer and it drains in about 7 us
* rppd and mim only, so the timeout moves about 20% over the corners
xtimer_fill timer pulseb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xtimer_clear timer en_clear vss vss sg13_lv_nmos w=1u l=0.13u
xtimer_cap timer vss cap_cmim w=73u l=73u ; 8 pf
xtimer_r1 timer timer_1 vss rppd w=0.5u l=240u ; 0.99 megohm in eight parts
xtimer_r2 timer_1 timer_2 vss rppd w=0.5u l=240u
xtimer_r3 timer_2 timer_3 vss rppd w=0.5u l=240u
xtimer_r4 timer_3 timer_4 vss rppd w=0.5u l=240u
xtimer_r5 timer_4 timer_5 vss rppd w=0.5u l=240u
xtimer_r6 timer_5 timer_6 vss rppd w=0.5u l=240u
xtimer_r7 timer_6 timer_7 vss rppd w=0.5u l=240u
xtimer_r8 timer_7 vss vss rppd w=0.5u l=240u
xclear_n en_clear en vss vss sg13_lv_nmos w=0.5u l=0.13u
xclear_p en_clear en vdd vdd sg13_lv_pmos w=1u l=0.13u
xexpired_n expired timer vss vss sg13_lv_nmos w=0.3u l=4u ; long, the timer input moves slowly
xexpired_p expired timer vdd vdd sg13_lv_pmos w=0.6u l=4u
xalive_n alive expired vss vss sg13_lv_nmos w=0.5u l=0.13u
xalive_p alive expired vdd vdd sg13_lv_pmos w=1u l=0.13u

* drive requests, e1 from req and e2 from its complement, both gated by en and the watchdog
xa_n1 a_n req a_mid1 vss sg13_lv_nmos w=1.5u l=0.13u
xa_n2 a_mid1 en a_mid2 vss sg13_lv_nmos w=1.5u l=0.13u
xa_n3 a_mid2 alive vss vss sg13_lv_nmos w=1.5u l=0.13u
xa_p1 a_n req vdd vdd sg13_lv_pmos w=1u l=0.13u
xa_p2 a_n en vdd vdd sg13_lv_pmos w=1u l=0.13u
xa_p3 a_n alive vdd vdd sg13_lv_pmos w=1u l=0.13u
xa_inv_n a a_n vss vss sg13_lv_nmos w=1u l=0.13u
xa_inv_p a a_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xb_n1 b_n reqb b_mid1 vss sg13_lv_nmos w=1.5u l=0.13u
xb_n2 b_mid1 en b_mid2 vss sg13_lv_nmos w=1.5u l=0.13u
xb_n3 b_mid2 alive vss vss sg13_lv_nmos w=1.5u l=0.13u
xb_p1 b_n reqb vdd vdd sg13_lv_pmos w=1u l=0.13u
xb_p2 b_n en vdd vdd sg13_lv_pmos w=1u l=0.13u
xb_p3 b_n alive vdd vdd sg13_lv_pmos w=1u l=0.13u
xb_inv_n b b_n vss vss sg13_lv_nmos w=1u l=0.13u
xb_inv_p b b_n vdd vdd sg13_lv_pmos w=2u l=0.13u

* vdd missing flag in the vact domain, set by the mim as vact rises and cleared once vdd is up
xmissing_cap vact missing cap_cmim w=7u l=7u ; 74 ff against about 10 ff to vss
xmissing_clear missing vdd vss vss sg13_hv_nmos w=2u l=0.45u
xmissing_keep missing present vact vact sg13_hv_pmos w=0.3u l=4u ; weak, vdd at 0.7 v overrides it
xpresent_n present missing vss vss sg13_hv_nmos w=0.5u l=0.45u
xpresent_p present missing vact vact sg13_hv_pmos w=1u l=0.4u

* level shifter e1, held low while vdd is missing
xshift1_p1 shift1 shift1b vact vact sg13_hv_pmos w=0.5u l=1u
xshift1_p2 shift1b shift1 vact vact sg13_hv_pmos w=0.5u l=1u
xshift1_n1 shift1 a_n vss vss sg13_hv_nmos w=4u l=0.45u ; overpowers the pmos at 1.08 v gate drive
xshift1_n2 shift1b a vss vss sg13_hv_nmos w=4u l=0.45u
xshift1_hold shift1 missing vss vss sg13_hv_nmos w=1u l=0.45u

* level shifter e2
xshift2_p1 shift2 shift2b vact vact sg13_hv_pmos w=0.5u l=1u
xshift2_p2 shift2b shift2 vact vact sg13_hv_pmos w=0.5u l=1u
xshift2_n1 shift2 b_n vss vss sg13_hv_nmos w=4u l=0.45u
xshift2_n2 shift2b b vss vss sg13_hv_nmos w=4u l=0.45u
xshift2_hold shift2 missing vss vss sg13_hv_nmos w=1u l=0.45u

* driver e1, taper of five into 155 pf
xd1a_n d1a shift1 vss vss sg13_hv_nmos w=0.6u l=0.45u
xd1a_p d1a shift1 vact vact sg13_hv_pmos w=1.5u l=0.4u
xd1b_n d1b d1a vss vss sg13_hv_nmos w=3.2u l=0.45u
xd1b_p d1b d1a vact vact sg13_hv_pmos w=8u l=0.4u
xd1c_n d1c d1b vss vss sg13_hv_nmos w=16u l=0.45u ng=2
xd1c_p d1c d1b vact vact sg13_hv_pmos w=40u l=0.4u ng=4
xd1d_n e1 d1c vss vss sg13_hv_nmos w=80u l=0.45u ng=8 ; 44 ma at 3.3 v
xd1d_p e1 d1c vact vact sg13_hv_pmos w=200u l=0.4u ng=20 ; 47 ma at 3.3 v

* driver e2
xd2a_n d2a shift2 vss vss sg13_hv_nmos w=0.6u l=0.45u
xd2a_p d2a shift2 vact vact sg13_hv_pmos w=1.5u l=0.4u
xd2b_n d2b d2a vss vss sg13_hv_nmos w=3.2u l=0.45u
xd2b_p d2b d2a vact vact sg13_hv_pmos w=8u l=0.4u
xd2c_n d2c d2b vss vss sg13_hv_nmos w=16u l=0.45u ng=2
xd2c_p d2c d2b vact vact sg13_hv_pmos w=40u l=0.4u ng=4
xd2d_n e2 d2c vss vss sg13_hv_nmos w=80u l=0.45u ng=8
xd2d_p e2 d2c vact vact sg13_hv_pmos w=200u l=0.4u ng=20

* estimated wire load
cw_timer timer vss 10f
cw_shift1 shift1 vss 3f
cw_shift2 shift2 vss 3f
cw_d1c d1c vss 20f
cw_d2c d2c vss 20f
cw_e1 e1 vss 30f
cw_e2 e2 vss 30f

.ends actuator
