.subckt actuator vdd vact vss req en e1 e2

* core inverters
xreqb_n reqb req vss vss sg13_lv_nmos w=0.5u l=0.13u
xreqb_p reqb req vdd vdd sg13_lv_pmos w=1u l=0.13u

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

* drive enable, en and the watchdog
xon_n1 on_vb en on_mid vss sg13_lv_nmos w=1u l=0.13u
xon_n2 on_mid alive vss vss sg13_lv_nmos w=1u l=0.13u
xon_p1 on_vb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xon_p2 on_vb alive vdd vdd sg13_lv_pmos w=1u l=0.13u
xon_inv_n on_v on_vb vss vss sg13_lv_nmos w=0.5u l=0.13u
xon_inv_p on_v on_vb vdd vdd sg13_lv_pmos w=1u l=0.13u

* vdd missing flag in the vact domain, set by the mim as vact rises and cleared once vdd is up
xmissing_cap vact missing cap_cmim w=7u l=7u ; 74 ff against about 10 ff to vss
xmissing_clear missing vdd vss vss sg13_hv_nmos w=2u l=0.45u
xmissing_keep missing present vact vact sg13_hv_pmos w=0.3u l=4u ; weak, vdd at 0.7 v overrides it
xpresent_n present missing vss vss sg13_hv_nmos w=0.5u l=0.45u
xpresent_p present missing vact vact sg13_hv_pmos w=1u l=0.4u

* level shifter for the enable, held low while vdd is missing
xenshift_p1 on onb vact vact sg13_hv_pmos w=0.5u l=1u
xenshift_p2 onb on vact vact sg13_hv_pmos w=0.5u l=1u
xenshift_n1 on on_vb vss vss sg13_hv_nmos w=4u l=0.45u ; overpowers the pmos at 1.08 v gate drive
xenshift_n2 onb on_v vss vss sg13_hv_nmos w=4u l=0.45u
xenshift_hold on missing vss vss sg13_hv_nmos w=1u l=0.45u

* one level shifter for both electrodes, so both paths start from one edge
xshift_p1 shift shiftb vact vact sg13_hv_pmos w=0.6u l=0.5u
xshift_p2 shiftb shift vact vact sg13_hv_pmos w=0.6u l=0.5u
xshift_n1 shift reqb vss vss sg13_hv_nmos w=6u l=0.45u
xshift_n2 shiftb req vss vss sg13_hv_nmos w=6u l=0.45u
xshift_hold shift missing vss vss sg13_hv_nmos w=1u l=0.45u ; no inputs without vdd, so shift would float to mid-rail
xshift_dummy shiftb vss vss vss sg13_hv_nmos w=1u l=0.45u ; matches the hold's load

* complementary pre-drivers, cross-coupled at each stage so that
* the rising and the falling path cross together
xa1_n a1 shift vss vss sg13_hv_nmos w=1u l=0.45u
xa1_p a1 shift vact vact sg13_hv_pmos w=2.5u l=0.4u
xa2_n a2 shiftb vss vss sg13_hv_nmos w=1u l=0.45u
xa2_p a2 shiftb vact vact sg13_hv_pmos w=2.5u l=0.4u
xa1_keep_n a1 a2 vss vss sg13_hv_nmos w=0.4u l=0.45u
xa1_keep_p a1 a2 vact vact sg13_hv_pmos w=1u l=0.4u
xa2_keep_n a2 a1 vss vss sg13_hv_nmos w=0.4u l=0.45u
xa2_keep_p a2 a1 vact vact sg13_hv_pmos w=1u l=0.4u
xb1_n b1 a1 vss vss sg13_hv_nmos w=5u l=0.45u
xb1_p b1 a1 vact vact sg13_hv_pmos w=12.5u l=0.4u
xb2_n b2 a2 vss vss sg13_hv_nmos w=5u l=0.45u
xb2_p b2 a2 vact vact sg13_hv_pmos w=12.5u l=0.4u
xb1_keep_n b1 b2 vss vss sg13_hv_nmos w=2u l=0.45u
xb1_keep_p b1 b2 vact vact sg13_hv_pmos w=5u l=0.4u
xb2_keep_n b2 b1 vss vss sg13_hv_nmos w=2u l=0.45u
xb2_keep_p b2 b1 vact vact sg13_hv_pmos w=5u l=0.4u

* gate drivers, forced high by on low so that both electrodes sit at 0 v
xg1_n g1 b1 g1_mid vss sg13_hv_nmos w=40u l=0.45u ng=4 ; twice, in series with the enable
xg1_on g1_mid on vss vss sg13_hv_nmos w=40u l=0.45u ng=4
xg1_p g1 b1 vact vact sg13_hv_pmos w=50u l=0.4u ng=5
xg1_off g1 on vact vact sg13_hv_pmos w=2u l=0.4u
xg2_n g2 b2 g2_mid vss sg13_hv_nmos w=40u l=0.45u ng=4
xg2_on g2_mid on vss vss sg13_hv_nmos w=40u l=0.45u ng=4
xg2_p g2 b2 vact vact sg13_hv_pmos w=50u l=0.4u ng=5
xg2_off g2 on vact vact sg13_hv_pmos w=2u l=0.4u

* output switches with series rppd, so both edges are nearly the same rc
* of about 62 ohm and 155 pf, tau 10 ns; the rppd tracks in both branches and
* swamps the pmos, whose resistance moves 30% more than the nmos over corners
xe1_up e1_up g1 vact vact sg13_hv_pmos w=560u l=0.4u ng=56 ; 9 ohm, 2.3 times the nmos width for equal saturation current
xe1_down e1_down g1 vss vss sg13_hv_nmos w=240u l=0.45u ng=24 ; 6 ohm, nearly flat over corners
xe1_r_up e1_up e1 vss rppd w=50u l=10u ; 53 ohm
xe1_r_down e1 e1_down vss rppd w=50u l=10.65u ; 57 ohm, longer by the pmos excess
xe2_up e2_up g2 vact vact sg13_hv_pmos w=560u l=0.4u ng=56
xe2_down e2_down g2 vss vss sg13_hv_nmos w=240u l=0.45u ng=24
xe2_r_up e2_up e2 vss rppd w=50u l=10u
xe2_r_down e2 e2_down vss rppd w=50u l=10.65u

* estimated wire load
cw_timer timer vss 10f
cw_shift shift vss 3f
cw_shiftb shiftb vss 3f
cw_g1 g1 vss 30f
cw_g2 g2 vss 30f
cw_e1 e1 vss 30f
cw_e2 e2 vss 30f

.ends actuator
