.subckt actuator vdd vact vss req en e1 e2

* req gated by en at the input, so an idle actuator makes no transitions;
* at en falling the pair makes one last full swap, then e2 alone bleeds down
xgate_nand req_gated_b en req vdd vss sg13g2_nand2_1 ; req on the bottom device, its inner node stays at 0 v when idle
xgate_inv req_gated req_gated_b vdd vss sg13g2_inv_1
xen_inv en_b en vdd vss sg13g2_inv_1

* vdd missing flag in the vact domain, set by the mim as vact rises and cleared once vdd is up
xmissing_cap vact missing cap_cmim w=7u l=7u ; 74 ff against about 10 ff to vss
xmissing_clear missing vdd vss vss sg13_hv_nmos w=2u l=0.45u
xmissing_keep missing present vact vact sg13_hv_pmos w=0.3u l=4u ; weak, vdd at 0.7 v overrides it
xpresent_n present missing vss vss sg13_hv_nmos w=0.5u l=0.45u
xpresent_p present missing vact vact sg13_hv_pmos w=1u l=0.4u

* level shifter for en, held low while vdd is missing
xenshift_p1 on onb vact vact sg13_hv_pmos w=0.5u l=1u
xenshift_p2 onb on vact vact sg13_hv_pmos w=0.5u l=1u
xenshift_n1 on en_b vss vss sg13_hv_nmos w=4u l=0.45u ; overpowers the pmos at 1.08 v gate drive
xenshift_n2 onb en vss vss sg13_hv_nmos w=4u l=0.45u
xenshift_hold on missing vss vss sg13_hv_nmos w=1u l=0.45u

* watchdog: a sense edge empties the timer while a2 is already high and late still high,
* and the rppd refills it toward vact; alive falls near half of vact, 5.8 to 8.7 us after the
* last edge over the corners, since the timer and the trip both scale with vact and only the rc moves
xwindow_early timer a2 window vss sg13_hv_nmos w=20u l=0.45u
xwindow_late window late vss vss sg13_hv_nmos w=20u l=0.45u
xlate_r b2 late vss rppd w=0.5u l=20u ; 10 kohm
xlate_cap late vss cap_cmim w=18u l=18u ; 0.5 pf, so the window lasts about 8 ns
xtimer_cap timer vss cap_cmim w=52u l=52u ; 4 pf
xtimer_feed timer_top onb vact vact sg13_hv_pmos w=1u l=0.4u ; off while en is low, so no idle current
xtimer_r1 timer_top timer_1 vss rppd w=0.5u l=300u ; 2.47 megohm in sixteen parts, tau 10 us
xtimer_r2 timer_1 timer_2 vss rppd w=0.5u l=300u
xtimer_r3 timer_2 timer_3 vss rppd w=0.5u l=300u
xtimer_r4 timer_3 timer_4 vss rppd w=0.5u l=300u
xtimer_r5 timer_4 timer_5 vss rppd w=0.5u l=300u
xtimer_r6 timer_5 timer_6 vss rppd w=0.5u l=300u
xtimer_r7 timer_6 timer_7 vss rppd w=0.5u l=300u
xtimer_r8 timer_7 timer_8 vss rppd w=0.5u l=300u
xtimer_r9 timer_8 timer_9 vss rppd w=0.5u l=300u
xtimer_r10 timer_9 timer_10 vss rppd w=0.5u l=300u
xtimer_r11 timer_10 timer_11 vss rppd w=0.5u l=300u
xtimer_r12 timer_11 timer_12 vss rppd w=0.5u l=300u
xtimer_r13 timer_12 timer_13 vss rppd w=0.5u l=300u
xtimer_r14 timer_13 timer_14 vss rppd w=0.5u l=300u
xtimer_r15 timer_14 timer_15 vss rppd w=0.5u l=300u
xtimer_r16 timer_15 timer vss rppd w=0.5u l=300u
xtimer_clear timer onb vss vss sg13_hv_nmos w=1u l=0.45u ; holds the timer fresh while en is low
xalive_p alive timer vact vact sg13_hv_pmos w=1u l=8u ; balanced and long, trips at 0.485 to 0.488 vact
xalive_n alive timer vss vss sg13_hv_nmos w=0.3u l=8u

* safe: vdd present and the watchdog alive, cuts the outputs at once when low
xsafe_n1 safe_b present safe_mid vss sg13_hv_nmos w=1u l=0.45u
xsafe_n2 safe_mid alive vss vss sg13_hv_nmos w=1u l=0.45u
xsafe_p1 safe_b present vact vact sg13_hv_pmos w=1u l=0.4u
xsafe_p2 safe_b alive vact vact sg13_hv_pmos w=1u l=0.4u
xsafe_inv_n safe safe_b vss vss sg13_hv_nmos w=2u l=0.45u
xsafe_inv_p safe safe_b vact vact sg13_hv_pmos w=4u l=0.4u ; drives the gate driver switches

* run: safe and en, ramps the rail up when high and lets it bleed down when low
xrun_n1 run_b on run_mid vss sg13_hv_nmos w=1u l=0.45u
xrun_n2 run_mid safe vss vss sg13_hv_nmos w=1u l=0.45u
xrun_p1 run_b on vact vact sg13_hv_pmos w=1u l=0.4u
xrun_p2 run_b safe vact vact sg13_hv_pmos w=1u l=0.4u
xrun_inv_n run run_b vss vss sg13_hv_nmos w=1u l=0.45u
xrun_inv_p run run_b vact vact sg13_hv_pmos w=1u l=0.4u

* rail: the header and its miller capacitor form an integrator, so the rail ramps at
* 6 ua / 8 pf while staying stiff for the swaps; the header ends fully on
xheader rail rail_gate vact vact sg13_hv_pmos w=1120u l=0.4u ng=112 ; 4 ohm in series with the pull-ups
xramp_cap rail_gate rail cap_cmim w=73u l=73u ; 8 pf
xramp_sink rail_gate run vss vss sg13_hv_nmos w=0.3u l=16u ; about 6 ua, a ramp of 0.75 v/us or 115 ua in 155 pf
xramp_kick rail_gate run_b cap_cmim w=31.6u l=31.6u ; 1.5 pf, steps the gate 0.4 v toward the header threshold at enable
xramp_release rail_gate run vact vact sg13_hv_pmos w=1u l=1u ; header off in about 0.2 us, after the swap that en forces
xbleed_rail rail run_b vss vss sg13_hv_nmos w=0.3u l=8u ; 13 ua
xramp_load rail rail_gate ramp_load_mid vss sg13_hv_nmos w=2u l=1u ; about 0.4 ma while ramping, so the header is quicker at swaps
xramp_load_on ramp_load_mid run vss vss sg13_hv_nmos w=2u l=1u ; off once the header gate reaches 0 v, and holds the rail at 0 v before
xbleed_e1 e1 run_b vss vss sg13_hv_nmos w=0.9u l=2.5u ; about 90 ua in the ramp, 4.5 us from 90% to 10%
xbleed_e2 e2 run_b vss vss sg13_hv_nmos w=0.9u l=2.5u

* one level shifter for both electrodes, so both paths start from one edge
xshift_p1 shift shiftb vact vact sg13_hv_pmos w=0.6u l=0.5u
xshift_p2 shiftb shift vact vact sg13_hv_pmos w=0.6u l=0.5u
xshift_n1 shift req_gated_b vss vss sg13_hv_nmos w=6u l=0.45u
xshift_n2 shiftb req_gated vss vss sg13_hv_nmos w=6u l=0.45u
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
xa1_dummy vss a1 vss vss sg13_hv_nmos w=20u l=0.45u ; matches the window's load on a2
xb1_n b1 a1 vss vss sg13_hv_nmos w=5u l=0.45u
xb1_p b1 a1 vact vact sg13_hv_pmos w=12.5u l=0.4u
xb2_n b2 a2 vss vss sg13_hv_nmos w=5u l=0.45u
xb2_p b2 a2 vact vact sg13_hv_pmos w=12.5u l=0.4u
xb1_keep_n b1 b2 vss vss sg13_hv_nmos w=2u l=0.45u
xb1_keep_p b1 b2 vact vact sg13_hv_pmos w=5u l=0.4u
xb2_keep_n b2 b1 vss vss sg13_hv_nmos w=2u l=0.45u
xb2_keep_p b2 b1 vact vact sg13_hv_pmos w=5u l=0.4u
xb1_dummy_r b1 b1_dummy vss rppd w=0.5u l=20u ; matches the window delay's load on b2
xb1_dummy_cap b1_dummy vss cap_cmim w=18u l=18u

* gate drivers, forced high by safe low so that both electrodes sit at 0 v
xg1_n g1 b1 g1_mid vss sg13_hv_nmos w=40u l=0.45u ng=4 ; twice, in series with safe
xg1_on g1_mid safe vss vss sg13_hv_nmos w=40u l=0.45u ng=4
xg1_p g1 b1 vact vact sg13_hv_pmos w=50u l=0.4u ng=5
xg1_off g1 safe vact vact sg13_hv_pmos w=2u l=0.4u
xg2_n g2 b2 g2_mid vss sg13_hv_nmos w=40u l=0.45u ng=4
xg2_on g2_mid safe vss vss sg13_hv_nmos w=40u l=0.45u ng=4
xg2_p g2 b2 vact vact sg13_hv_pmos w=50u l=0.4u ng=5
xg2_off g2 safe vact vact sg13_hv_pmos w=2u l=0.4u

* output switches with series rppd, so both edges are nearly the same rc
* of about 63 ohm and 155 pf, tau 10 ns; the pull-ups sit on the rail, with
* their wells, and a small nmos beside each follows the rail from 0 v
xe1_up e1_up g1 rail rail sg13_hv_pmos w=560u l=0.4u ng=56 ; 9 ohm, 2.3 times the nmos width for equal saturation current
xe1_pass e1_up b1 e1_pass_top vss sg13_hv_nmos w=10u l=0.45u ; carries the ramp below the pmos threshold, off once e1 is up
xe1_pass_safe e1_pass_top safe rail vss sg13_hv_nmos w=10u l=0.45u ; off with safe, or the pass holds e1 near 0.3 v against e1_down
xe1_down e1_down g1 vss vss sg13_hv_nmos w=240u l=0.45u ng=24 ; 6 ohm, nearly flat over corners
xe1_r_up e1_up e1 vss rppd w=50u l=9.2u ; 49 ohm, shorter by the header
xe1_r_down e1 e1_down vss rppd w=50u l=10.65u ; 57 ohm
xe2_up e2_up g2 rail rail sg13_hv_pmos w=560u l=0.4u ng=56
xe2_pass e2_up b2 e2_pass_top vss sg13_hv_nmos w=10u l=0.45u
xe2_pass_safe e2_pass_top safe rail vss sg13_hv_nmos w=10u l=0.45u
xe2_down e2_down g2 vss vss sg13_hv_nmos w=240u l=0.45u ng=24
xe2_r_up e2_up e2 vss rppd w=50u l=9.2u
xe2_r_down e2 e2_down vss rppd w=50u l=10.65u

* estimated wire load
cw_timer timer vss 10f
cw_shift shift vss 3f
cw_shiftb shiftb vss 3f
cw_req_gated req_gated vss 3f
cw_req_gated_b req_gated_b vss 3f
cw_rail rail vss 60f
cw_rail_gate rail_gate vss 10f
cw_g1 g1 vss 30f
cw_g2 g2 vss 30f
cw_e1 e1 vss 30f
cw_e2 e2 vss 30f

.ends actuator
