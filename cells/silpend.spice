.include bias.spice
.include chargeamp.spice
.include trimdac.spice
.include refpair.spice
.include compensator.spice
.include pwmgen.spice
.include actuator.spice

.subckt silpend vdd vss vact iref clk en cal_bypass e1 e2 mass pwm cal_done valid

* the bridge reads the clock pin itself: a kit buffer there cost about 40 time points at each of
* the 32 clock edges a frame once chgtol resolves every gate transition
* logic in d_cosim, built from rtl/ by make
aclkin [clk en cal_bypass pwm] [d_clk d_en d_bypass d_req] silpend_logic_in
actrl [d_clk d_en d_bypass d_req] [d_bias_en d_ca_short d_ca_sense d_ca_plate d_step5 d_step4 d_step3 d_step2 d_step1 d_step0 d_step_offset
+ d_sel_sensor d_sel_reference d_comp_reset d_comp_sense d_comp_hold d_comp_parity d_comp_sample_odd
+ d_comp_sample_even d_comp_merge_odd d_comp_merge_even d_comp_read_odd d_comp_read_even d_pwm_sense
+ d_pwm_hold d_pwm_force d_pwm_clear d_en_sensor d_en_ref d_cal_done d_valid] silpend_logic
adrive [d_bias_en d_ca_short d_ca_sense d_ca_plate d_step5 d_step4 d_step3 d_step2 d_step1 d_step0 d_step_offset
+ d_sel_sensor d_sel_reference d_comp_reset d_comp_sense d_comp_hold d_comp_parity d_comp_sample_odd
+ d_comp_sample_even d_comp_merge_odd d_comp_merge_even d_comp_read_odd d_comp_read_even d_pwm_sense
+ d_pwm_hold d_pwm_force d_pwm_clear d_en_sensor d_en_ref d_cal_done d_valid]
+ [l_bias_en l_ca_short l_ca_sense l_ca_plate step5 step4 step3 step2 step1 step0 step_offset l_sel_sensor
+ l_sel_reference l_comp_reset l_comp_sense l_comp_hold l_comp_parity l_comp_sample_odd l_comp_sample_even
+ l_comp_merge_odd l_comp_merge_even l_comp_read_odd l_comp_read_even l_pwm_sense l_pwm_hold l_pwm_force
+ l_pwm_clear l_en_sensor l_en_ref l_cal_done l_valid] silpend_logic_out
.model silpend_logic d_cosim simulation="$ROOT/build/cosim/silpend_ctrl_cosim.so"
* hysteresis (in_low above in_high), so a slow input never leaves the bridge unknown
.model silpend_logic_in adc_bridge(in_low={vdd/2+0.1} in_high={vdd/2-0.1} rise_delay=1n fall_delay=1n)
* bridge edges: the standard-cell buffers below make the real ones
.model silpend_logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* phase buffers, one a phase, and a kit inverter where a transmission gate needs the complement;
* the trim plates have their buffers in the trim dac
xbuf_bias_en bias_en l_bias_en vdd vss sg13g2_buf_1
xbuf_ca_short ca_short l_ca_short vdd vss sg13g2_buf_2
xbuf_ca_sense ca_sense l_ca_sense vdd vss sg13g2_buf_2
xinv_ca_sense_b ca_sense_b ca_sense vdd vss sg13g2_inv_2
xbuf_ca_plate ca_plate l_ca_plate vdd vss sg13g2_buf_2
xinv_ca_plate_b ca_plate_b ca_plate vdd vss sg13g2_inv_2
* 320 um of select gate each
xbuf_sel_sensor sel_sensor l_sel_sensor vdd vss sg13g2_buf_4
xbuf_sel_reference sel_reference l_sel_reference vdd vss sg13g2_buf_4
* reset, sense and parity each switch about 100 um of gate
xbuf_comp_reset comp_reset l_comp_reset vdd vss sg13g2_buf_4
xinv_comp_reset_b comp_reset_b comp_reset vdd vss sg13g2_inv_4
xbuf_comp_sense comp_sense l_comp_sense vdd vss sg13g2_buf_4
xinv_comp_sense_b comp_sense_b comp_sense vdd vss sg13g2_inv_4
xbuf_comp_hold comp_hold l_comp_hold vdd vss sg13g2_buf_2
xinv_comp_hold_b comp_hold_b comp_hold vdd vss sg13g2_inv_2
xbuf_comp_parity comp_parity l_comp_parity vdd vss sg13g2_buf_4
xinv_comp_parity_b comp_parity_b comp_parity vdd vss sg13g2_inv_4
xbuf_comp_sample_odd comp_sample_odd l_comp_sample_odd vdd vss sg13g2_buf_2
xinv_comp_sample_odd_b comp_sample_odd_b comp_sample_odd vdd vss sg13g2_inv_2
xbuf_comp_sample_even comp_sample_even l_comp_sample_even vdd vss sg13g2_buf_2
xinv_comp_sample_even_b comp_sample_even_b comp_sample_even vdd vss sg13g2_inv_2
xbuf_comp_merge_odd comp_merge_odd l_comp_merge_odd vdd vss sg13g2_buf_2
xinv_comp_merge_odd_b comp_merge_odd_b comp_merge_odd vdd vss sg13g2_inv_2
xbuf_comp_merge_even comp_merge_even l_comp_merge_even vdd vss sg13g2_buf_2
xinv_comp_merge_even_b comp_merge_even_b comp_merge_even vdd vss sg13g2_inv_2
xbuf_comp_read_odd comp_read_odd l_comp_read_odd vdd vss sg13g2_buf_2
xinv_comp_read_odd_b comp_read_odd_b comp_read_odd vdd vss sg13g2_inv_2
xbuf_comp_read_even comp_read_even l_comp_read_even vdd vss sg13g2_buf_2
xinv_comp_read_even_b comp_read_even_b comp_read_even vdd vss sg13g2_inv_2
xbuf_pwm_sense pwm_sense l_pwm_sense vdd vss sg13g2_buf_2
xbuf_pwm_hold pwm_hold l_pwm_hold vdd vss sg13g2_buf_2
xinv_pwm_hold_b pwm_hold_b pwm_hold vdd vss sg13g2_inv_2
xbuf_pwm_force pwm_force l_pwm_force vdd vss sg13g2_buf_2
xinv_pwm_force_b pwm_force_b pwm_force vdd vss sg13g2_inv_2
xbuf_pwm_clear pwm_clear l_pwm_clear vdd vss sg13g2_buf_2
xinv_pwm_clear_b pwm_clear_b pwm_clear vdd vss sg13g2_inv_2
xbuf_en_sensor en_sensor l_en_sensor vdd vss sg13g2_buf_1
xbuf_en_ref en_ref l_en_ref vdd vss sg13g2_buf_1
xbuf_cal_done cal_done l_cal_done vdd vss sg13g2_buf_2
xbuf_valid valid l_valid vdd vss sg13g2_buf_2
* the pwm pin's buffer is also the logic's copy of req
xbuf_pwm pwm req vdd vss sg13g2_buf_2

* analog blocks
xbias vdd vss iref bias_en ib_ca ib_comp ib_pwm vcmi vcmr vcm bias
xca vdd vss ib_ca vcmi vcmr sum vx ca_short ca_sense ca_sense_b ca_plate ca_plate_b chargeamp
xtrim vdd vss step5 step4 step3 step2 step1 step0 step_offset sum trimdac
xref vdd vss vcmi sel_sensor sel_reference mass r1 r2 sum refpair
xcomp vdd vss ib_comp vcm vx vcmd comp_reset comp_reset_b comp_sense comp_sense_b comp_hold comp_hold_b
+ comp_parity comp_parity_b comp_sample_odd comp_sample_odd_b comp_sample_even comp_sample_even_b
+ comp_merge_odd comp_merge_odd_b comp_merge_even comp_merge_even_b comp_read_odd comp_read_odd_b
+ comp_read_even comp_read_even_b compensator
xpwm vdd vss ib_pwm vcm vcmd pwm_sense pwm_hold pwm_hold_b pwm_force pwm_force_b pwm_clear pwm_clear_b req pwmgen
xact_sensor vdd vact vss req en_sensor e1 e2 actuator
xact_ref vdd vact vss req en_ref r1 r2 actuator

* estimated wire load
cw_clk clk vss 20f
cw_sum sum vss 60f
cw_mass mass vss 40f
cw_vx vx vss 30f
cw_vcmd vcmd vss 20f
cw_req req vss 30f
cw_r1 r1 vss 60f
cw_r2 r2 vss 60f
cw_vcmi vcmi vss 30f
cw_vcmr vcmr vss 30f
cw_vcm vcm vss 30f
cw_ca_short ca_short vss 20f
cw_ca_sense ca_sense vss 15f
cw_ca_sense_b ca_sense_b vss 15f
cw_ca_plate ca_plate vss 15f
cw_ca_plate_b ca_plate_b vss 15f
cw_sel_sensor sel_sensor vss 20f
cw_sel_reference sel_reference vss 20f
cw_comp_reset comp_reset vss 15f
cw_comp_reset_b comp_reset_b vss 15f
cw_comp_sense comp_sense vss 15f
cw_comp_sense_b comp_sense_b vss 15f
cw_comp_hold comp_hold vss 15f
cw_comp_hold_b comp_hold_b vss 15f
cw_comp_parity comp_parity vss 15f
cw_comp_parity_b comp_parity_b vss 15f
cw_comp_sample_odd comp_sample_odd vss 15f
cw_comp_sample_odd_b comp_sample_odd_b vss 15f
cw_comp_sample_even comp_sample_even vss 15f
cw_comp_sample_even_b comp_sample_even_b vss 15f
cw_comp_merge_odd comp_merge_odd vss 15f
cw_comp_merge_odd_b comp_merge_odd_b vss 15f
cw_comp_merge_even comp_merge_even vss 15f
cw_comp_merge_even_b comp_merge_even_b vss 15f
cw_comp_read_odd comp_read_odd vss 15f
cw_comp_read_odd_b comp_read_odd_b vss 15f
cw_comp_read_even comp_read_even vss 15f
cw_comp_read_even_b comp_read_even_b vss 15f
cw_pwm_sense pwm_sense vss 15f
cw_pwm_hold pwm_hold vss 15f
cw_pwm_hold_b pwm_hold_b vss 15f
cw_pwm_force pwm_force vss 15f
cw_pwm_force_b pwm_force_b vss 15f
cw_pwm_clear pwm_clear vss 15f
cw_pwm_clear_b pwm_clear_b vss 15f

.ends silpend
