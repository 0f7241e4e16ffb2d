.subckt pwmgen vdd vss ib vcm vcmd sense hold hold_b force force_b clear clear_b req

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

* order at 7.5: hold opens the zero switch, the track switch opens a delay cell later,
* and the plate meets the ramp a buffer after that, 120 ns before force enables the end
xtrack_delay track_on hold_b vdd vss sg13g2_dlygate4sd3_1 ; about 0.4 ns, so the zero switch is off first
xtrack_delay_b track_on_b hold vdd vss sg13g2_dlygate4sd3_1
xramp_delay ramp_on track_on_b vdd vss sg13g2_buf_1 ; the track switch is off first
xramp_delay_b ramp_on_b track_on vdd vss sg13g2_buf_1

* sample and hold plate
xtrack_gate_n plate track_on vcmd vss sg13_lv_nmos w=2u l=0.13u ; wide, both halves are weak at mid-rail at ss
xtrack_gate_p plate track_on_b vcmd vdd sg13_lv_pmos w=4u l=0.13u
* clear opens the ramp path at 16.0, before the delayed track switch closes
xramp_gate_n plate ramp_on ramp_mid_n vss sg13_lv_nmos w=8u l=0.13u ; twice the width for the series pair
xramp_clear_n ramp_mid_n clear_b ramp vss sg13_lv_nmos w=8u l=0.13u
xramp_gate_p plate ramp_on_b ramp_mid_p vdd sg13_lv_pmos w=16u l=0.13u
xramp_clear_p ramp_mid_p clear ramp vdd sg13_lv_pmos w=16u l=0.13u
xsample plate input cap_cmim w=18u l=18u ; 0.49 pf, 64 uv kt/c with the divider
xdivider input vss cap_cmim w=12u l=12u ; keeps the input above vss, where the zero switch would leak

* comparator, an auto-zeroed first stage and two direct-coupled copies, gain about 20 each
* the copies sit at the first stage's zero point, so their mismatch is divided by its gain
xstage1 stage1 input vss vss sg13_lv_nmos w=1.5u l=0.5u ; gm/id 12 at l 0.5u, table nmos
xzero1 input hold_b stage1 vss sg13_lv_nmos w=0.3u l=0.3u
xzero1_dummy input hold input vss sg13_lv_nmos w=0.15u l=0.3u ; takes back the channel charge
xstage2 stage2 stage1 vss vss sg13_lv_nmos w=1.5u l=0.5u
xstage3 stage3 stage2 vss vss sg13_lv_nmos w=1.5u l=0.5u
xcross_n cross stage3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xcross_p cross stage3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* ramp, 1.6 ua down from vcm for 3.5 ticks, held, then 1.4 ua up for 8 ticks
xramp ramp vss cap_cmim w=66.6u l=66.6u ; 6.65 pf, 0.4 v in 8 ticks at the 1.36 ua the mirror gives
xdischarge ramp sense discharge_src vss sg13_lv_nmos w=0.5u l=0.13u
xcharge ramp force_b charge_src vdd sg13_lv_pmos w=1u l=0.13u
* outside force the charge current goes to vss, so the cascode on vcm never cuts off
xcharge_dump vss force charge_src vdd sg13_lv_pmos w=1u l=0.13u ; holds charge_src near the ramp's start
xreset_gate_n ramp clear vcm vss sg13_lv_nmos w=8u l=0.13u ; about 5 kohm at ss, small beside the 25 kohm of vcm
xreset_gate_p ramp clear_b vcm vdd sg13_lv_pmos w=16u l=0.13u

* end of req, at the crossing while force is high or at clear from 16.0
* the late input sits next to the output, so the inner node of each stack
* stays on a rail when the crossing arrives; with it inside, newton
* diverged on that node at ss
xend_n2 endb cross end_mid vss sg13_lv_nmos w=1u l=0.13u
xend_n1 end_mid force vss vss sg13_lv_nmos w=1u l=0.13u
xend_n3 endb clear vss vss sg13_lv_nmos w=0.5u l=0.13u
xend_p1 end_top clear vdd vdd sg13_lv_pmos w=2u l=0.13u
xend_p2 endb force end_top vdd sg13_lv_pmos w=2u l=0.13u
xend_p3 endb cross end_top vdd sg13_lv_pmos w=2u l=0.13u

* req latch, set by sense, which wins over the end; req is its own feedback
xlatch_n1 req_b sense vss vss sg13_lv_nmos w=0.5u l=0.13u
xlatch_n3 req_b endb latch_mid vss sg13_lv_nmos w=1u l=0.13u
xlatch_n2 latch_mid req vss vss sg13_lv_nmos w=1u l=0.13u
xlatch_p1 latch_top sense vdd vdd sg13_lv_pmos w=2u l=0.13u
xlatch_p2 req_b req latch_top vdd sg13_lv_pmos w=2u l=0.13u
xlatch_p3 req_b endb latch_top vdd sg13_lv_pmos w=2u l=0.13u

* req driver, about 100 ff of actuator inputs, buffers and wire
xdrive_n req req_b vss vss sg13_lv_nmos w=3u l=0.13u
xdrive_p req req_b vdd vdd sg13_lv_pmos w=6u l=0.13u

* estimated wire load
cw_ramp ramp vss 20f
cw_plate plate vss 5f
cw_input input vss 3f
cw_stage1 stage1 vss 2f
cw_stage2 stage2 vss 2f
cw_stage3 stage3 vss 2f
cw_cross cross vss 2f
cw_endb endb vss 2f
cw_req_b req_b vss 2f
cw_track track_on vss 3f
cw_track_b track_on_b vss 3f
cw_ramp_on ramp_on vss 3f
cw_ramp_on_b ramp_on_b vss 3f
cw_req req vss 20f

.ends pwmgen
