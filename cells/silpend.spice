.include bias.spice
.include chargeamp.spice
.include trimdac.spice
.include refpair.spice
.include compensator.spice
.include pwmgen.spice
.include actuator.spice

.subckt silpend vdd vss vact iref clk en cal_bypass e1 e2 mass pwm cal_done valid

* req is asynchronous to the clock, so a standard-cell flop takes it at every falling clock edge;
* the bridge then sees only clean flop edges, where a bridge on req itself stalled ngspice
xclock_invert clock_b clk vdd vss sg13g2_inv_1
xreq_sync req_sync clock_b req en vdd vss sg13g2_dfrbpq_1

* logic in d_cosim, built from rtl/ by make
aclkin [clk en cal_bypass req_sync] [d_clk d_en d_bypass d_req] silpend_logic_in
actrl [d_clk d_en d_bypass d_req] [d_bias_en d_ca_rst d_trim_sense d_smp d_force d_comp_rst d_comp_dj d_comp_par
+ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sel d_en_sensor d_en_ref d_cal_done d_valid] silpend_logic
adrive [d_bias_en d_ca_rst d_trim_sense d_smp d_force d_comp_rst d_comp_dj d_comp_par
+ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sel d_en_sensor d_en_ref d_cal_done d_valid]
+ [l_bias_en l_ca_rst l_trim_sense l_smp l_force l_comp_rst l_comp_dj l_comp_par
+ l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_sel l_en_sensor l_en_ref l_cal_done l_valid] silpend_logic_out
.model silpend_logic d_cosim simulation="$ROOT/build/cosim/silpend_ctrl_cosim.so"
* bridge edges: the standard-cell buffers below make the real ones
* the 1 ns input delay keeps each logic event off the analog step that detected it; at 1 ps and
* 100 ps, ngspice gave up mid-frame when an event met the comparator's regeneration
.model silpend_logic_in adc_bridge(in_low={vdd/2-0.04} in_high={vdd/2+0.04} rise_delay=1n fall_delay=1n)
.model silpend_logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* phase and control buffers
xbuf_bias_en bias_en l_bias_en vdd vss sg13g2_buf_1
xbuf_ca_rst ca_rst l_ca_rst vdd vss sg13g2_buf_4
xbuf_trim_sense trim_sense l_trim_sense vdd vss sg13g2_buf_4
xbuf_smp smp l_smp vdd vss sg13g2_buf_2
xbuf_force force l_force vdd vss sg13g2_buf_2
xbuf_comp_rst comp_rst l_comp_rst vdd vss sg13g2_buf_2
xbuf_comp_dj comp_dj l_comp_dj vdd vss sg13g2_buf_2
xbuf_comp_par comp_par l_comp_par vdd vss sg13g2_buf_2
xbuf_trim5 trim5 l_trim5 vdd vss sg13g2_buf_1
xbuf_trim4 trim4 l_trim4 vdd vss sg13g2_buf_1
xbuf_trim3 trim3 l_trim3 vdd vss sg13g2_buf_1
xbuf_trim2 trim2 l_trim2 vdd vss sg13g2_buf_1
xbuf_trim1 trim1 l_trim1 vdd vss sg13g2_buf_1
xbuf_trim0 trim0 l_trim0 vdd vss sg13g2_buf_1
xbuf_sel sel l_sel vdd vss sg13g2_buf_2
xbuf_en_sensor en_sensor l_en_sensor vdd vss sg13g2_buf_1
xbuf_en_ref en_ref l_en_ref vdd vss sg13g2_buf_1
xbuf_cal_done cal_done l_cal_done vdd vss sg13g2_buf_2
xbuf_valid valid l_valid vdd vss sg13g2_buf_2
xbuf_pwm pwm req vdd vss sg13g2_buf_2

* analog blocks
xbias vdd vss iref bias_en ib_ca ib_comp ib_pwm vcmi vcmr vcm bias
xca vdd vss ib_ca vcmi vcmr sum vx ca_rst chargeamp
xtrim vdd vss trim_sense trim5 trim4 trim3 trim2 trim1 trim0 sum trimdac
xref vdd vss vcmi sel mass r1 r2 sum refpair
xcomp vdd vss ib_comp vcm vx vcmd comp_rst comp_dj comp_par compensator
xpwm vdd vss ib_pwm vcm vcmd smp force req pwmgen
xact_sensor vdd vact vss req en_sensor e1 e2 actuator
xact_ref vdd vact vss req en_ref r1 r2 actuator

* estimated wire load
cw_sum sum vss 60f
cw_mass mass vss 40f
cw_vx vx vss 30f
cw_vcmd vcmd vss 20f
cw_req req vss 30f
cw_req_sync req_sync vss 5f
cw_r1 r1 vss 60f
cw_r2 r2 vss 60f
cw_vcmi vcmi vss 30f
cw_vcmr vcmr vss 30f
cw_vcm vcm vss 30f
cw_ca_rst ca_rst vss 20f
cw_trim_sense trim_sense vss 20f
cw_smp smp vss 15f
cw_force force vss 15f
cw_comp_rst comp_rst vss 15f
cw_comp_dj comp_dj vss 15f
cw_comp_par comp_par vss 15f
cw_sel sel vss 20f

.ends silpend
