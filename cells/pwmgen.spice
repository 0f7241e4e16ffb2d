.subckt pwmgen vdd vss ib vcm vcmd sense force req

* bias, wide-swing cascodes
xbias_cascode ib cascode_gate ib_mid vss sg13_lv_nmos w=10u l=0.5u ng=10 ; weak inversion, vgs about 0.3
xbias_diode ib_mid ib vss vss sg13_lv_nmos w=10u l=2u ng=25 ; gm/id 14 at l 2u, table nmos
xsink_discharge discharge_mid ib vss vss sg13_lv_nmos w=1.6u l=2u ng=4 ; 1.6 ua, 8/7 of the charge current
xsink_discharge_cascode discharge_src cascode_gate discharge_mid vss sg13_lv_nmos w=1.6u l=0.5u ng=2
xsink_feed feed_mid ib vss vss sg13_lv_nmos w=2u l=2u ng=5 ; 2 ua
xsink_feed_cascode pfeed cascode_gate feed_mid vss sg13_lv_nmos w=2u l=0.5u ng=2
xsink_comparator cfeed ib vss vss sg13_lv_nmos w=4u l=2u ng=10 ; 4 ua
xpfeed_main pfeed_mid pfeed vdd vdd sg13_lv_pmos w=10u l=2u ng=10 ; gm/id 14 at l 2u, table pmos
xpfeed_cascode pfeed vcm pfeed_mid vdd sg13_lv_pmos w=10u l=0.5u ng=10
xsource_charge charge_mid pfeed vdd vdd sg13_lv_pmos w=7u l=2u ng=7 ; 1.4 ua
xsource_charge_cascode charge_src vcm charge_mid vdd sg13_lv_pmos w=7u l=0.5u ng=7
xcfeed_diode cfeed cfeed vdd vdd sg13_lv_pmos w=1u l=0.5u ; gm/id 8 at l 0.5u, table pmos
xload1 stage1 cfeed vdd vdd sg13_lv_pmos w=2u l=0.5u ; 8 ua a stage
xload2 stage2 cfeed vdd vdd sg13_lv_pmos w=2u l=0.5u
xload3 stage3 cfeed vdd vdd sg13_lv_pmos w=2u l=0.5u
xcascode_source cascode_gate cfeed vdd vdd sg13_lv_pmos w=0.25u l=0.5u ; 1 ua
xcascode_diode cascode_gate cascode_gate vss vss sg13_lv_nmos w=0.5u l=4u ; 4x the mirror density, about 0.1 v across the mirrors
xcascode_start cascode_gate vss vdd vdd sg13_lv_pmos w=0.15u l=10u ; about 0.3 ua, so the cascodes never start off

* control inverters
xsense_n senseb sense vss vss sg13_lv_nmos w=0.5u l=0.13u
xsense_p senseb sense vdd vdd sg13_lv_pmos w=1u l=0.13u
xsense1_n sense1 senseb vss vss sg13_lv_nmos w=0.5u l=0.13u
xsense1_p sense1 senseb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsense1b_n sense1b sense1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsense1b_p sense1b sense1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsense2_n sense2 sense1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xsense2_p sense2 sense1b vdd vdd sg13_lv_pmos w=1u l=0.13u
xsense2b_n sense2b sense2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsense2b_p sense2b sense2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsense3_n sense3 sense2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xsense3_p sense3 sense2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xsense3b_n sense3b sense3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsense3b_p sense3b sense3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xforce_n forceb force vss vss sg13_lv_nmos w=0.5u l=0.13u
xforce_p forceb force vdd vdd sg13_lv_pmos w=1u l=0.13u

* sample and hold plate, non-overlapping track and ramp phases after the zero switch opens
xtrack_nor_n1 track_raw sense3b vss vss sg13_lv_nmos w=0.5u l=0.13u
xtrack_nor_n2 track_raw ramp_on vss vss sg13_lv_nmos w=0.5u l=0.13u
xtrack_nor_p1 track_mid sense3b vdd vdd sg13_lv_pmos w=2u l=0.13u
xtrack_nor_p2 track_raw ramp_on track_mid vdd sg13_lv_pmos w=2u l=0.13u
xtrackb_n track_onb track_raw vss vss sg13_lv_nmos w=0.5u l=0.13u
xtrackb_p track_onb track_raw vdd vdd sg13_lv_pmos w=1u l=0.13u
xtrack_n track_on track_onb vss vss sg13_lv_nmos w=0.5u l=0.13u
xtrack_p track_on track_onb vdd vdd sg13_lv_pmos w=1u l=0.13u
xramp_nor_n1 ramp_raw sense3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xramp_nor_n2 ramp_raw track_on vss vss sg13_lv_nmos w=0.5u l=0.13u
xramp_nor_p1 ramp_mid sense3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xramp_nor_p2 ramp_raw track_on ramp_mid vdd sg13_lv_pmos w=2u l=0.13u
xrampb_n ramp_onb ramp_raw vss vss sg13_lv_nmos w=0.5u l=0.13u
xrampb_p ramp_onb ramp_raw vdd vdd sg13_lv_pmos w=1u l=0.13u
xrampon_n ramp_on ramp_onb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrampon_p ramp_on ramp_onb vdd vdd sg13_lv_pmos w=1u l=0.13u
xtrack_gate_n plate track_on vcmd vss sg13_lv_nmos w=2u l=0.13u ; wide, both halves are weak at mid-rail at ss
xtrack_gate_p plate track_onb vcmd vdd sg13_lv_pmos w=4u l=0.13u
xramp_gate_n plate ramp_on ramp vss sg13_lv_nmos w=4u l=0.13u ; the plate lags the ramp by r c
xramp_gate_p plate ramp_onb ramp vdd sg13_lv_pmos w=8u l=0.13u
xsample plate input cap_cmim w=18u l=18u ; 0.49 pf, 64 uv kt/c with the divider
xdivider input vss cap_cmim w=12u l=12u ; keeps the input above vss, where the zero switch would leak

* comparator, an auto-zeroed first stage and two direct-coupled copies, gain about 20 each
* the copies sit at the first stage's zero point, so their mismatch is divided by its gain
xstage1 stage1 input vss vss sg13_lv_nmos w=1.5u l=0.5u ; gm/id 12 at l 0.5u, table nmos
xzero1 input sense1 stage1 vss sg13_lv_nmos w=0.3u l=0.3u
xzero1_dummy input sense1b input vss sg13_lv_nmos w=0.15u l=0.3u ; takes back the channel charge
xstage2 stage2 stage1 vss vss sg13_lv_nmos w=1.5u l=0.5u
xstage3 stage3 stage2 vss vss sg13_lv_nmos w=1.5u l=0.5u
xcross_n cross stage3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcross_p cross stage3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* ramp, 1.6 ua down from vcm for 3.5 ticks, held, then 1.4 ua up for 8 ticks
xramp ramp vss cap_cmim w=66.6u l=66.6u ; 6.65 pf, 0.4 v in 8 ticks at the 1.36 ua the mirror gives
xdischarge ramp sense1 discharge_src vss sg13_lv_nmos w=0.5u l=0.13u
xcharge ramp forceb charge_src vdd sg13_lv_pmos w=1u l=0.13u
xreset_gate_n ramp reset_on vcm vss sg13_lv_nmos w=4u l=0.13u ; settles the ramp within a tick at ss
xreset_gate_p ramp reset_onb vcm vdd sg13_lv_pmos w=8u l=0.13u

* ramp reset while req and force are both low
xreset_nor_n1 reset_on req_state vss vss sg13_lv_nmos w=0.5u l=0.13u
xreset_nor_n2 reset_on force vss vss sg13_lv_nmos w=0.5u l=0.13u
xreset_nor_p1 reset_mid req_state vdd vdd sg13_lv_pmos w=2u l=0.13u
xreset_nor_p2 reset_on force reset_mid vdd sg13_lv_pmos w=2u l=0.13u
xreset_inv_n reset_onb reset_on vss vss sg13_lv_nmos w=0.5u l=0.13u
xreset_inv_p reset_onb reset_on vdd vdd sg13_lv_pmos w=1u l=0.13u

* force seen, set by force and cleared by sense
xseen_n1 seenb force vss vss sg13_lv_nmos w=0.5u l=0.13u
xseen_n2 seenb seen seen_mid vss sg13_lv_nmos w=0.5u l=0.13u
xseen_n3 seen_mid senseb vss vss sg13_lv_nmos w=0.5u l=0.13u
xseen_p1 seen_top force vdd vdd sg13_lv_pmos w=2u l=0.13u
xseen_p2 seenb seen seen_top vdd sg13_lv_pmos w=2u l=0.13u
xseen_p3 seenb senseb seen_top vdd sg13_lv_pmos w=2u l=0.13u
xseen_inv_n seen seenb vss vss sg13_lv_nmos w=0.5u l=0.13u
xseen_inv_p seen seenb vdd vdd sg13_lv_pmos w=1u l=0.13u

* end of req, at the crossing while force is high or at the fall of force
xend_n1 endb force end_mid1 vss sg13_lv_nmos w=1u l=0.13u
xend_n2 end_mid1 cross vss vss sg13_lv_nmos w=1u l=0.13u
xend_n3 endb seen end_mid2 vss sg13_lv_nmos w=1u l=0.13u
xend_n4 end_mid2 forceb vss vss sg13_lv_nmos w=1u l=0.13u
xend_p1 end_top force vdd vdd sg13_lv_pmos w=2u l=0.13u
xend_p2 end_top cross vdd vdd sg13_lv_pmos w=2u l=0.13u
xend_p3 endb seen end_top vdd sg13_lv_pmos w=2u l=0.13u
xend_p4 endb forceb end_top vdd sg13_lv_pmos w=2u l=0.13u

* req latch, set by sense, which wins over the end
xlatch_n1 req_stateb sense vss vss sg13_lv_nmos w=0.5u l=0.13u
xlatch_n2 req_stateb req_state latch_mid vss sg13_lv_nmos w=1u l=0.13u
xlatch_n3 latch_mid endb vss vss sg13_lv_nmos w=1u l=0.13u
xlatch_p1 latch_top sense vdd vdd sg13_lv_pmos w=2u l=0.13u
xlatch_p2 req_stateb req_state latch_top vdd sg13_lv_pmos w=2u l=0.13u
xlatch_p3 req_stateb endb latch_top vdd sg13_lv_pmos w=2u l=0.13u
xstate_n req_state req_stateb vss vss sg13_lv_nmos w=0.5u l=0.13u
xstate_p req_state req_stateb vdd vdd sg13_lv_pmos w=1u l=0.13u

* req driver
xdrive1_n reqb req_state vss vss sg13_lv_nmos w=1u l=0.13u
xdrive1_p reqb req_state vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrive2_n req reqb vss vss sg13_lv_nmos w=3u l=0.13u
xdrive2_p req reqb vdd vdd sg13_lv_pmos w=6u l=0.13u

* estimated wire load
cw_ramp ramp vss 20f
cw_plate plate vss 5f
cw_input input vss 3f
cw_stage1 stage1 vss 2f
cw_stage2 stage2 vss 2f
cw_stage3 stage3 vss 2f
cw_req req vss 20f

.ends pwmgen
