compensator block: kp, kd, settling at 7.5 and supply current over ten frames
* written by scripts/compensator_block.py; edit that script, not this deck
.include ../cells/compensator.spice
.param vdd=1.2 vact=3.3 rvcm=1k join=9
.param tick=244.140625n frame={16*tick} ea=10m eb=30m
* frames 0 to 10: e = 0, 0, 0, 0, 0, ea, ea, ea, 0, eb, eb; the d branch is off in 0 to 2, 8 and 9;
* frame 3 is the first with d on, and frame 4 the base of the gains
* frames 0 to 2 clear the history plates of their operating-point charge
* the second copy runs the same frames with a sense phase four times longer (3.5 to 21.5),
* as a settled reference; the d branch joins (hold falls, a read rises) at half tick join
* rshunt drains the held plates, more so in the long copy: a few mv of the settling error
vdd vdd 0 {vdd}
vddlong vddlong 0 {vdd}
vlogic logic 0 {vdd}
vss vss 0 0
* vcm through 1 kohm; the bias cell's 25 kohm thevenin (rvcm=25k) lets the history plates' signal
* charge move vcm, which out sees some 30 times over while d is joined
* in through a charge-amplifier-like 10 kohm
* at the reset level 0.3 v from 8.0 to 3.5, at vcm from 3.5 and at vcm + e from 4.0
iib vdd ib 10u
vcmsource vcmideal 0 {vdd/2}
rvcm vcmideal vcm {rvcm}
cw_vcm vcm vss 20f
rin inideal in 10k
xcomp vdd vss ib vcm in out reset reset_b sense sense_b hold hold_b
+ parity parity_b sample_odd sample_odd_b sample_even sample_even_b
+ merge_odd merge_odd_b merge_even merge_even_b read_odd read_odd_b
+ read_even read_even_b compensator
cw_out out vss 20f
* pwmgen's sample plate: tracks out from 4.0 to 7.5, on the ramp's end while forcing
xtrack out plate track track_b logic vss compensator_switch wn=2u wp=4u
xplate plate vss cap_cmim w=18u l=18u
xramp plate rampend force force_b logic vss compensator_switch wn=4u wp=8u
vrampend rampend 0 {vdd/2+0.2}
iiblong vddlong iblong 10u
vcmsourcelong vcmideallong 0 {vdd/2}
rvcmlong vcmideallong vcmlong {rvcm}
cw_vcmlong vcmlong vss 20f
rinlong inideallong inlong 10k
xcomplong vddlong vss iblong vcmlong inlong outlong resetlong reset_blong senselong sense_blong holdlong hold_blong
+ paritylong parity_blong sample_oddlong sample_odd_blong sample_evenlong sample_even_blong
+ merge_oddlong merge_odd_blong merge_evenlong merge_even_blong read_oddlong read_odd_blong
+ read_evenlong read_even_blong compensator
cw_outlong outlong vss 20f
xtracklong outlong platelong tracklong track_blong logic vss compensator_switch wn=2u wp=4u
xplatelong platelong vss cap_cmim w=18u l=18u
xramplong platelong rampendlong forcelong force_blong logic vss compensator_switch wn=4u wp=8u
vrampendlong rampendlong 0 {vdd/2+0.2}
* phases from pulse and pwl sources through kit buffers, as from the logic
vreset l_reset 0 pulse({vdd} 0 {3.5*tick} 200p 200p {5*tick-200p} {16*tick})
vreset_b l_reset_b 0 pulse(0 {vdd} {3.5*tick} 200p 200p {5*tick-200p} {16*tick})
vsense l_sense 0 pulse(0 {vdd} {4*tick} 200p 200p {4*tick-200p} {16*tick})
vsense_b l_sense_b 0 pulse({vdd} 0 {4*tick} 200p 200p {4*tick-200p} {16*tick})
vparity l_parity 0 pulse(0 {vdd} {16*tick} 200p 200p {16*tick-200p} {32*tick})
vparity_b l_parity_b 0 pulse({vdd} 0 {16*tick} 200p 200p {16*tick-200p} {32*tick})
vsample_odd l_sample_odd 0 pulse(0 {vdd} {16.5*tick} 200p 200p {7*tick-200p} {32*tick})
vsample_odd_b l_sample_odd_b 0 pulse({vdd} 0 {16.5*tick} 200p 200p {7*tick-200p} {32*tick})
vsample_even l_sample_even 0 pulse(0 {vdd} {0.5*tick} 200p 200p {7*tick-200p} {32*tick})
vsample_even_b l_sample_even_b 0 pulse({vdd} 0 {0.5*tick} 200p 200p {7*tick-200p} {32*tick})
vmerge_odd l_merge_odd 0 pulse(0 {vdd} {16.5*tick} 200p 200p {2.5*tick-200p} {32*tick})
vmerge_odd_b l_merge_odd_b 0 pulse({vdd} 0 {16.5*tick} 200p 200p {2.5*tick-200p} {32*tick})
vmerge_even l_merge_even 0 pulse(0 {vdd} {0.5*tick} 200p 200p {2.5*tick-200p} {32*tick})
vmerge_even_b l_merge_even_b 0 pulse({vdd} 0 {0.5*tick} 200p 200p {2.5*tick-200p} {32*tick})
vtrack l_track 0 pulse(0 {vdd} {4*tick} 200p 200p {3.5*tick-200p} {16*tick})
vtrack_b l_track_b 0 pulse({vdd} 0 {4*tick} 200p 200p {3.5*tick-200p} {16*tick})
vforce l_force 0 pulse(0 {vdd} {8*tick} 200p 200p {8*tick-200p} {16*tick})
vforce_b l_force_b 0 pulse({vdd} 0 {8*tick} 200p 200p {8*tick-200p} {16*tick})
vhold l_hold 0 pwl(0 {vdd}
+ {48*tick+join*tick/2} {vdd} {48*tick+join*tick/2+200p} 0 {56.5*tick} 0 {56.5*tick+200p} {vdd}
+ {64*tick+join*tick/2} {vdd} {64*tick+join*tick/2+200p} 0 {72.5*tick} 0 {72.5*tick+200p} {vdd}
+ {80*tick+join*tick/2} {vdd} {80*tick+join*tick/2+200p} 0 {88.5*tick} 0 {88.5*tick+200p} {vdd}
+ {96*tick+join*tick/2} {vdd} {96*tick+join*tick/2+200p} 0 {104.5*tick} 0 {104.5*tick+200p} {vdd}
+ {112*tick+join*tick/2} {vdd} {112*tick+join*tick/2+200p} 0 {120.5*tick} 0 {120.5*tick+200p} {vdd}
+ {160*tick+join*tick/2} {vdd} {160*tick+join*tick/2+200p} 0 {168.5*tick} 0 {168.5*tick+200p} {vdd})
vhold_b l_hold_b 0 pwl(0 0
+ {48*tick+join*tick/2} 0 {48*tick+join*tick/2+200p} {vdd} {56.5*tick} {vdd} {56.5*tick+200p} 0
+ {64*tick+join*tick/2} 0 {64*tick+join*tick/2+200p} {vdd} {72.5*tick} {vdd} {72.5*tick+200p} 0
+ {80*tick+join*tick/2} 0 {80*tick+join*tick/2+200p} {vdd} {88.5*tick} {vdd} {88.5*tick+200p} 0
+ {96*tick+join*tick/2} 0 {96*tick+join*tick/2+200p} {vdd} {104.5*tick} {vdd} {104.5*tick+200p} 0
+ {112*tick+join*tick/2} 0 {112*tick+join*tick/2+200p} {vdd} {120.5*tick} {vdd} {120.5*tick+200p} 0
+ {160*tick+join*tick/2} 0 {160*tick+join*tick/2+200p} {vdd} {168.5*tick} {vdd} {168.5*tick+200p} 0)
vread_odd l_read_odd 0 pwl(0 0
+ {48*tick+join*tick/2} 0 {48*tick+join*tick/2+200p} {vdd} {56*tick} {vdd} {56*tick+200p} 0
+ {80*tick+join*tick/2} 0 {80*tick+join*tick/2+200p} {vdd} {88*tick} {vdd} {88*tick+200p} 0
+ {112*tick+join*tick/2} 0 {112*tick+join*tick/2+200p} {vdd} {120*tick} {vdd} {120*tick+200p} 0)
vread_odd_b l_read_odd_b 0 pwl(0 {vdd}
+ {48*tick+join*tick/2} {vdd} {48*tick+join*tick/2+200p} 0 {56*tick} 0 {56*tick+200p} {vdd}
+ {80*tick+join*tick/2} {vdd} {80*tick+join*tick/2+200p} 0 {88*tick} 0 {88*tick+200p} {vdd}
+ {112*tick+join*tick/2} {vdd} {112*tick+join*tick/2+200p} 0 {120*tick} 0 {120*tick+200p} {vdd})
vread_even l_read_even 0 pwl(0 0
+ {64*tick+join*tick/2} 0 {64*tick+join*tick/2+200p} {vdd} {72*tick} {vdd} {72*tick+200p} 0
+ {96*tick+join*tick/2} 0 {96*tick+join*tick/2+200p} {vdd} {104*tick} {vdd} {104*tick+200p} 0
+ {160*tick+join*tick/2} 0 {160*tick+join*tick/2+200p} {vdd} {168*tick} {vdd} {168*tick+200p} 0)
vread_even_b l_read_even_b 0 pwl(0 {vdd}
+ {64*tick+join*tick/2} {vdd} {64*tick+join*tick/2+200p} 0 {72*tick} 0 {72*tick+200p} {vdd}
+ {96*tick+join*tick/2} {vdd} {96*tick+join*tick/2+200p} 0 {104*tick} 0 {104*tick+200p} {vdd}
+ {160*tick+join*tick/2} {vdd} {160*tick+join*tick/2+200p} 0 {168*tick} 0 {168*tick+200p} {vdd})
vin inideal 0 pwl(0 0.3
+ {3.5*tick} 0.3 {3.5*tick+5n} {vdd/2} {4*tick} {vdd/2} {4*tick+5n} {vdd/2+0}
+ {8*tick} {vdd/2+0} {8*tick+5n} 0.3
+ {19.5*tick} 0.3 {19.5*tick+5n} {vdd/2} {20*tick} {vdd/2} {20*tick+5n} {vdd/2+0}
+ {24*tick} {vdd/2+0} {24*tick+5n} 0.3
+ {35.5*tick} 0.3 {35.5*tick+5n} {vdd/2} {36*tick} {vdd/2} {36*tick+5n} {vdd/2+0}
+ {40*tick} {vdd/2+0} {40*tick+5n} 0.3
+ {51.5*tick} 0.3 {51.5*tick+5n} {vdd/2} {52*tick} {vdd/2} {52*tick+5n} {vdd/2+0}
+ {56*tick} {vdd/2+0} {56*tick+5n} 0.3
+ {67.5*tick} 0.3 {67.5*tick+5n} {vdd/2} {68*tick} {vdd/2} {68*tick+5n} {vdd/2+0}
+ {72*tick} {vdd/2+0} {72*tick+5n} 0.3
+ {83.5*tick} 0.3 {83.5*tick+5n} {vdd/2} {84*tick} {vdd/2} {84*tick+5n} {vdd/2+ea}
+ {88*tick} {vdd/2+ea} {88*tick+5n} 0.3
+ {99.5*tick} 0.3 {99.5*tick+5n} {vdd/2} {100*tick} {vdd/2} {100*tick+5n} {vdd/2+ea}
+ {104*tick} {vdd/2+ea} {104*tick+5n} 0.3
+ {115.5*tick} 0.3 {115.5*tick+5n} {vdd/2} {116*tick} {vdd/2} {116*tick+5n} {vdd/2+ea}
+ {120*tick} {vdd/2+ea} {120*tick+5n} 0.3
+ {131.5*tick} 0.3 {131.5*tick+5n} {vdd/2} {132*tick} {vdd/2} {132*tick+5n} {vdd/2+0}
+ {136*tick} {vdd/2+0} {136*tick+5n} 0.3
+ {147.5*tick} 0.3 {147.5*tick+5n} {vdd/2} {148*tick} {vdd/2} {148*tick+5n} {vdd/2+eb}
+ {152*tick} {vdd/2+eb} {152*tick+5n} 0.3
+ {163.5*tick} 0.3 {163.5*tick+5n} {vdd/2} {164*tick} {vdd/2} {164*tick+5n} {vdd/2+eb}
+ {168*tick} {vdd/2+eb} {168*tick+5n} 0.3)
xbuf_reset reset l_reset logic vss sg13g2_buf_4
xbuf_reset_b reset_b l_reset_b logic vss sg13g2_buf_4
xbuf_sense sense l_sense logic vss sg13g2_buf_4
xbuf_sense_b sense_b l_sense_b logic vss sg13g2_buf_4
xbuf_hold hold l_hold logic vss sg13g2_buf_2
xbuf_hold_b hold_b l_hold_b logic vss sg13g2_buf_2
xbuf_parity parity l_parity logic vss sg13g2_buf_4
xbuf_parity_b parity_b l_parity_b logic vss sg13g2_buf_4
xbuf_sample_odd sample_odd l_sample_odd logic vss sg13g2_buf_2
xbuf_sample_odd_b sample_odd_b l_sample_odd_b logic vss sg13g2_buf_2
xbuf_sample_even sample_even l_sample_even logic vss sg13g2_buf_2
xbuf_sample_even_b sample_even_b l_sample_even_b logic vss sg13g2_buf_2
xbuf_merge_odd merge_odd l_merge_odd logic vss sg13g2_buf_2
xbuf_merge_odd_b merge_odd_b l_merge_odd_b logic vss sg13g2_buf_2
xbuf_merge_even merge_even l_merge_even logic vss sg13g2_buf_2
xbuf_merge_even_b merge_even_b l_merge_even_b logic vss sg13g2_buf_2
xbuf_read_odd read_odd l_read_odd logic vss sg13g2_buf_2
xbuf_read_odd_b read_odd_b l_read_odd_b logic vss sg13g2_buf_2
xbuf_read_even read_even l_read_even logic vss sg13g2_buf_2
xbuf_read_even_b read_even_b l_read_even_b logic vss sg13g2_buf_2
xbuf_track track l_track logic vss sg13g2_buf_2
xbuf_track_b track_b l_track_b logic vss sg13g2_buf_2
xbuf_force force l_force logic vss sg13g2_buf_2
xbuf_force_b force_b l_force_b logic vss sg13g2_buf_2
cw_reset reset vss 15f
cw_reset_b reset_b vss 15f
cw_sense sense vss 15f
cw_sense_b sense_b vss 15f
cw_hold hold vss 15f
cw_hold_b hold_b vss 15f
cw_parity parity vss 15f
cw_parity_b parity_b vss 15f
cw_sample_odd sample_odd vss 15f
cw_sample_odd_b sample_odd_b vss 15f
cw_sample_even sample_even vss 15f
cw_sample_even_b sample_even_b vss 15f
cw_merge_odd merge_odd vss 15f
cw_merge_odd_b merge_odd_b vss 15f
cw_merge_even merge_even vss 15f
cw_merge_even_b merge_even_b vss 15f
cw_read_odd read_odd vss 15f
cw_read_odd_b read_odd_b vss 15f
cw_read_even read_even vss 15f
cw_read_even_b read_even_b vss 15f
cw_track track vss 15f
cw_track_b track_b vss 15f
cw_force force vss 15f
cw_force_b force_b vss 15f
vresetlong l_resetlong 0 pulse({vdd} 0 {3.5*tick} 200p 200p {18.5*tick-200p} {29.5*tick})
vreset_blong l_reset_blong 0 pulse(0 {vdd} {3.5*tick} 200p 200p {18.5*tick-200p} {29.5*tick})
vsenselong l_senselong 0 pulse(0 {vdd} {5.5*tick} 200p 200p {16*tick-200p} {29.5*tick})
vsense_blong l_sense_blong 0 pulse({vdd} 0 {5.5*tick} 200p 200p {16*tick-200p} {29.5*tick})
vparitylong l_paritylong 0 pulse(0 {vdd} {29.5*tick} 200p 200p {29.5*tick-200p} {59*tick})
vparity_blong l_parity_blong 0 pulse({vdd} 0 {29.5*tick} 200p 200p {29.5*tick-200p} {59*tick})
vsample_oddlong l_sample_oddlong 0 pulse(0 {vdd} {30*tick} 200p 200p {19*tick-200p} {59*tick})
vsample_odd_blong l_sample_odd_blong 0 pulse({vdd} 0 {30*tick} 200p 200p {19*tick-200p} {59*tick})
vsample_evenlong l_sample_evenlong 0 pulse(0 {vdd} {0.5*tick} 200p 200p {19*tick-200p} {59*tick})
vsample_even_blong l_sample_even_blong 0 pulse({vdd} 0 {0.5*tick} 200p 200p {19*tick-200p} {59*tick})
vmerge_oddlong l_merge_oddlong 0 pulse(0 {vdd} {30*tick} 200p 200p {2.5*tick-200p} {59*tick})
vmerge_odd_blong l_merge_odd_blong 0 pulse({vdd} 0 {30*tick} 200p 200p {2.5*tick-200p} {59*tick})
vmerge_evenlong l_merge_evenlong 0 pulse(0 {vdd} {0.5*tick} 200p 200p {2.5*tick-200p} {59*tick})
vmerge_even_blong l_merge_even_blong 0 pulse({vdd} 0 {0.5*tick} 200p 200p {2.5*tick-200p} {59*tick})
vtracklong l_tracklong 0 pulse(0 {vdd} {5.5*tick} 200p 200p {14*tick-200p} {29.5*tick})
vtrack_blong l_track_blong 0 pulse({vdd} 0 {5.5*tick} 200p 200p {14*tick-200p} {29.5*tick})
vforcelong l_forcelong 0 pulse(0 {vdd} {21.5*tick} 200p 200p {8*tick-200p} {29.5*tick})
vforce_blong l_force_blong 0 pulse({vdd} 0 {21.5*tick} 200p 200p {8*tick-200p} {29.5*tick})
vholdlong l_holdlong 0 pwl(0 {vdd}
+ {78.0*tick+4*join*tick/2} {vdd} {78.0*tick+4*join*tick/2+200p} 0 {110.5*tick} 0 {110.5*tick+200p} {vdd}
+ {107.5*tick+4*join*tick/2} {vdd} {107.5*tick+4*join*tick/2+200p} 0 {140*tick} 0 {140*tick+200p} {vdd}
+ {137.0*tick+4*join*tick/2} {vdd} {137.0*tick+4*join*tick/2+200p} 0 {169.5*tick} 0 {169.5*tick+200p} {vdd}
+ {166.5*tick+4*join*tick/2} {vdd} {166.5*tick+4*join*tick/2+200p} 0 {199*tick} 0 {199*tick+200p} {vdd}
+ {196.0*tick+4*join*tick/2} {vdd} {196.0*tick+4*join*tick/2+200p} 0 {228.5*tick} 0 {228.5*tick+200p} {vdd}
+ {284.5*tick+4*join*tick/2} {vdd} {284.5*tick+4*join*tick/2+200p} 0 {317*tick} 0 {317*tick+200p} {vdd})
vhold_blong l_hold_blong 0 pwl(0 0
+ {78.0*tick+4*join*tick/2} 0 {78.0*tick+4*join*tick/2+200p} {vdd} {110.5*tick} {vdd} {110.5*tick+200p} 0
+ {107.5*tick+4*join*tick/2} 0 {107.5*tick+4*join*tick/2+200p} {vdd} {140*tick} {vdd} {140*tick+200p} 0
+ {137.0*tick+4*join*tick/2} 0 {137.0*tick+4*join*tick/2+200p} {vdd} {169.5*tick} {vdd} {169.5*tick+200p} 0
+ {166.5*tick+4*join*tick/2} 0 {166.5*tick+4*join*tick/2+200p} {vdd} {199*tick} {vdd} {199*tick+200p} 0
+ {196.0*tick+4*join*tick/2} 0 {196.0*tick+4*join*tick/2+200p} {vdd} {228.5*tick} {vdd} {228.5*tick+200p} 0
+ {284.5*tick+4*join*tick/2} 0 {284.5*tick+4*join*tick/2+200p} {vdd} {317*tick} {vdd} {317*tick+200p} 0)
vread_oddlong l_read_oddlong 0 pwl(0 0
+ {78.0*tick+4*join*tick/2} 0 {78.0*tick+4*join*tick/2+200p} {vdd} {110*tick} {vdd} {110*tick+200p} 0
+ {137.0*tick+4*join*tick/2} 0 {137.0*tick+4*join*tick/2+200p} {vdd} {169*tick} {vdd} {169*tick+200p} 0
+ {196.0*tick+4*join*tick/2} 0 {196.0*tick+4*join*tick/2+200p} {vdd} {228*tick} {vdd} {228*tick+200p} 0)
vread_odd_blong l_read_odd_blong 0 pwl(0 {vdd}
+ {78.0*tick+4*join*tick/2} {vdd} {78.0*tick+4*join*tick/2+200p} 0 {110*tick} 0 {110*tick+200p} {vdd}
+ {137.0*tick+4*join*tick/2} {vdd} {137.0*tick+4*join*tick/2+200p} 0 {169*tick} 0 {169*tick+200p} {vdd}
+ {196.0*tick+4*join*tick/2} {vdd} {196.0*tick+4*join*tick/2+200p} 0 {228*tick} 0 {228*tick+200p} {vdd})
vread_evenlong l_read_evenlong 0 pwl(0 0
+ {107.5*tick+4*join*tick/2} 0 {107.5*tick+4*join*tick/2+200p} {vdd} {139.5*tick} {vdd} {139.5*tick+200p} 0
+ {166.5*tick+4*join*tick/2} 0 {166.5*tick+4*join*tick/2+200p} {vdd} {198.5*tick} {vdd} {198.5*tick+200p} 0
+ {284.5*tick+4*join*tick/2} 0 {284.5*tick+4*join*tick/2+200p} {vdd} {316.5*tick} {vdd} {316.5*tick+200p} 0)
vread_even_blong l_read_even_blong 0 pwl(0 {vdd}
+ {107.5*tick+4*join*tick/2} {vdd} {107.5*tick+4*join*tick/2+200p} 0 {139.5*tick} 0 {139.5*tick+200p} {vdd}
+ {166.5*tick+4*join*tick/2} {vdd} {166.5*tick+4*join*tick/2+200p} 0 {198.5*tick} 0 {198.5*tick+200p} {vdd}
+ {284.5*tick+4*join*tick/2} {vdd} {284.5*tick+4*join*tick/2+200p} 0 {316.5*tick} 0 {316.5*tick+200p} {vdd})
vinlong inideallong 0 pwl(0 0.3
+ {3.5*tick} 0.3 {3.5*tick+5n} {vdd/2} {5.5*tick} {vdd/2} {5.5*tick+5n} {vdd/2+0}
+ {21.5*tick} {vdd/2+0} {21.5*tick+5n} 0.3
+ {33*tick} 0.3 {33*tick+5n} {vdd/2} {35*tick} {vdd/2} {35*tick+5n} {vdd/2+0}
+ {51*tick} {vdd/2+0} {51*tick+5n} 0.3
+ {62.5*tick} 0.3 {62.5*tick+5n} {vdd/2} {64.5*tick} {vdd/2} {64.5*tick+5n} {vdd/2+0}
+ {80.5*tick} {vdd/2+0} {80.5*tick+5n} 0.3
+ {92*tick} 0.3 {92*tick+5n} {vdd/2} {94*tick} {vdd/2} {94*tick+5n} {vdd/2+0}
+ {110*tick} {vdd/2+0} {110*tick+5n} 0.3
+ {121.5*tick} 0.3 {121.5*tick+5n} {vdd/2} {123.5*tick} {vdd/2} {123.5*tick+5n} {vdd/2+0}
+ {139.5*tick} {vdd/2+0} {139.5*tick+5n} 0.3
+ {151*tick} 0.3 {151*tick+5n} {vdd/2} {153*tick} {vdd/2} {153*tick+5n} {vdd/2+ea}
+ {169*tick} {vdd/2+ea} {169*tick+5n} 0.3
+ {180.5*tick} 0.3 {180.5*tick+5n} {vdd/2} {182.5*tick} {vdd/2} {182.5*tick+5n} {vdd/2+ea}
+ {198.5*tick} {vdd/2+ea} {198.5*tick+5n} 0.3
+ {210*tick} 0.3 {210*tick+5n} {vdd/2} {212*tick} {vdd/2} {212*tick+5n} {vdd/2+ea}
+ {228*tick} {vdd/2+ea} {228*tick+5n} 0.3
+ {239.5*tick} 0.3 {239.5*tick+5n} {vdd/2} {241.5*tick} {vdd/2} {241.5*tick+5n} {vdd/2+0}
+ {257.5*tick} {vdd/2+0} {257.5*tick+5n} 0.3
+ {269*tick} 0.3 {269*tick+5n} {vdd/2} {271*tick} {vdd/2} {271*tick+5n} {vdd/2+eb}
+ {287*tick} {vdd/2+eb} {287*tick+5n} 0.3
+ {298.5*tick} 0.3 {298.5*tick+5n} {vdd/2} {300.5*tick} {vdd/2} {300.5*tick+5n} {vdd/2+eb}
+ {316.5*tick} {vdd/2+eb} {316.5*tick+5n} 0.3)
xbuf_resetlong resetlong l_resetlong logic vss sg13g2_buf_4
xbuf_reset_blong reset_blong l_reset_blong logic vss sg13g2_buf_4
xbuf_senselong senselong l_senselong logic vss sg13g2_buf_4
xbuf_sense_blong sense_blong l_sense_blong logic vss sg13g2_buf_4
xbuf_holdlong holdlong l_holdlong logic vss sg13g2_buf_2
xbuf_hold_blong hold_blong l_hold_blong logic vss sg13g2_buf_2
xbuf_paritylong paritylong l_paritylong logic vss sg13g2_buf_4
xbuf_parity_blong parity_blong l_parity_blong logic vss sg13g2_buf_4
xbuf_sample_oddlong sample_oddlong l_sample_oddlong logic vss sg13g2_buf_2
xbuf_sample_odd_blong sample_odd_blong l_sample_odd_blong logic vss sg13g2_buf_2
xbuf_sample_evenlong sample_evenlong l_sample_evenlong logic vss sg13g2_buf_2
xbuf_sample_even_blong sample_even_blong l_sample_even_blong logic vss sg13g2_buf_2
xbuf_merge_oddlong merge_oddlong l_merge_oddlong logic vss sg13g2_buf_2
xbuf_merge_odd_blong merge_odd_blong l_merge_odd_blong logic vss sg13g2_buf_2
xbuf_merge_evenlong merge_evenlong l_merge_evenlong logic vss sg13g2_buf_2
xbuf_merge_even_blong merge_even_blong l_merge_even_blong logic vss sg13g2_buf_2
xbuf_read_oddlong read_oddlong l_read_oddlong logic vss sg13g2_buf_2
xbuf_read_odd_blong read_odd_blong l_read_odd_blong logic vss sg13g2_buf_2
xbuf_read_evenlong read_evenlong l_read_evenlong logic vss sg13g2_buf_2
xbuf_read_even_blong read_even_blong l_read_even_blong logic vss sg13g2_buf_2
xbuf_tracklong tracklong l_tracklong logic vss sg13g2_buf_2
xbuf_track_blong track_blong l_track_blong logic vss sg13g2_buf_2
xbuf_forcelong forcelong l_forcelong logic vss sg13g2_buf_2
xbuf_force_blong force_blong l_force_blong logic vss sg13g2_buf_2
cw_resetlong resetlong vss 15f
cw_reset_blong reset_blong vss 15f
cw_senselong senselong vss 15f
cw_sense_blong sense_blong vss 15f
cw_holdlong holdlong vss 15f
cw_hold_blong hold_blong vss 15f
cw_paritylong paritylong vss 15f
cw_parity_blong parity_blong vss 15f
cw_sample_oddlong sample_oddlong vss 15f
cw_sample_odd_blong sample_odd_blong vss 15f
cw_sample_evenlong sample_evenlong vss 15f
cw_sample_even_blong sample_even_blong vss 15f
cw_merge_oddlong merge_oddlong vss 15f
cw_merge_odd_blong merge_odd_blong vss 15f
cw_merge_evenlong merge_evenlong vss 15f
cw_merge_even_blong merge_even_blong vss 15f
cw_read_oddlong read_oddlong vss 15f
cw_read_odd_blong read_odd_blong vss 15f
cw_read_evenlong read_evenlong vss 15f
cw_read_even_blong read_even_blong vss 15f
cw_tracklong tracklong vss 15f
cw_track_blong track_blong vss 15f
cw_forcelong forcelong vss 15f
cw_force_blong force_blong vss 15f
.options klu method=trap xmu=0.3 reltol=2e-3 rshunt=1e10 chgtol=1e-17
.tran 10n 79.2236u
.control
save v(out) v(outlong) v(vcmideal) i(vdd)
run
meas tran out3 find v(out) at=13548.8047n
meas tran long3 find v(outlong) at=26366.1875n
meas tran after3 find v(out) at=13554.8047n
meas tran out4 find v(out) at=17455.0547n
meas tran long4 find v(outlong) at=33568.3359n
meas tran after4 find v(out) at=17461.0547n
meas tran out5 find v(out) at=21361.3047n
meas tran long5 find v(outlong) at=40770.4844n
meas tran after5 find v(out) at=21367.3047n
meas tran out6 find v(out) at=25267.5547n
meas tran long6 find v(outlong) at=47972.6328n
meas tran after6 find v(out) at=25273.5547n
meas tran out7 find v(out) at=29173.8047n
meas tran long7 find v(outlong) at=55174.7812n
meas tran after7 find v(out) at=29179.8047n
meas tran out8 find v(out) at=33080.0547n
meas tran long8 find v(outlong) at=62376.9297n
meas tran after8 find v(out) at=33086.0547n
meas tran out9 find v(out) at=36986.3047n
meas tran long9 find v(outlong) at=69579.0781n
meas tran after9 find v(out) at=36992.3047n
meas tran out10 find v(out) at=40892.5547n
meas tran long10 find v(outlong) at=76781.2266n
meas tran after10 find v(out) at=40898.5547n
meas tran midrail find v(vcmideal) at=7812.5000n
meas tran idd avg i(vdd) from=11718.7500n to=42968.7500n
meas tran out_max max v(out) from=11718.7500n to=42968.7500n
meas tran out_min min v(out) from=11718.7500n to=42968.7500n
* each term alone: frame 5 has e(n) = ea, frame 6 adds e(n-1), frame 7 adds e(n-2)
let ea = 10m
let eb = 30m
let offset_mv = 1000*(out4-midrail)
* the first frame with d on after frames with d off, against a later one at the same e
let d_on_kick_mv = 1000*(out3-out4)
let term0 = (out5-out4)/ea
let term1 = (out6-out5)/ea
let term2 = (out7-out6)/ea
let kd = -term1/2
let kp = (out7-out4)/ea
* the same from the copy with the long sense, settled
let kp_settled = (long7-long4)/ea
let kd_settled = -(long6-long5)/(2*ea)
* kd again from the first and last terms, as a check of the 1.5 : -2 : 0.5 shape
let kd_first = (term0-kp)/1.5
let kd_last = 2*term2
* d off: frame 8 at e = 0, frame 9 at eb
let kp_doff = (out9-out8)/eb
let offset_doff_mv = 1000*(out8-midrail)
* d back on in frame 10 with e(n-1) = eb sampled while it was off: the history is right
* if out moves by (term0 + term1) eb
let return_error_mv = 1000*(out10-out4-(term0+term1)*eb)
let settle = vector(7)
let settle[0] = abs(out4-long4)
let settle[1] = abs(out5-long5)
let settle[2] = abs(out6-long6)
let settle[3] = abs(out7-long7)
let settle[4] = abs(out8-long8)
let settle[5] = abs(out9-long9)
let settle[6] = abs(out10-long10)
let kick3 = abs(after3-out3)
let kick4 = abs(after4-out4)
let kick5 = abs(after5-out5)
let kick6 = abs(after6-out6)
let kick7 = abs(after7-out7)
let kick8 = abs(after8-out8)
let kick9 = abs(after9-out9)
let kick10 = abs(after10-out10)
let settle_error_mv = 1000*vecmax(settle)
let steps = vector(2)
let steps[0] = abs(long5-long4)
let steps[1] = abs(long10-long4)
let step_mv = 1000*vecmax(steps)
let settle_error_pct = 100*settle_error_mv/step_mv
let kicks = vector(8)
let kicks[0] = kick3
let kicks[1] = kick4
let kicks[2] = kick5
let kicks[3] = kick6
let kicks[4] = kick7
let kicks[5] = kick8
let kicks[6] = kick9
let kicks[7] = kick10
let kick_7p5_mv = 1000*vecmax(kicks)
let idd_ua = -1e6*idd
let out_max_v = out_max
let out_min_v = out_min
print out3 out4 out5 out6 out7 out8 out9 out10
print long3 long4 long5 long6 long7 long8 long9 long10
print kp
print kd
print kp_settled
print kd_settled
print kd_first
print kd_last
print term0
print term1
print term2
print kp_doff
print offset_mv
print d_on_kick_mv
print offset_doff_mv
print return_error_mv
print settle_error_mv
print settle_error_pct
print kick_7p5_mv
print out_max_v
print out_min_v
print idd_ua
.endc
.end
