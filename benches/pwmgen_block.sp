pwmgen block: ramp, comparator delay and req reading at three commands
.include ../cells/pwmgen.spice

.param vdd=1.2 vact=3.3
.param tick=244.140625n frame={16*tick}
.param edge=0.2n
.param step=0.16
.csparam tick_bench={tick}
.csparam vdd_bench={vdd}

vdd vdd 0 {vdd}
* cell supply through a meter, the buffers stay outside it
vmeter vdd cell_vdd 0
iib 0 ib 10u

* vcm as the bias block gives it, vdd/2 behind 25 kohm
vcm_source vcm_level 0 {vdd/2}
rvcm vcm_level vcm 25k
cw_vcm vcm 0 30f

* command behind the compensator's output impedance: a warm-up frame at vcm,
* then vcm - step, vcm and vcm + step, each set at tick 1 of its frame
vcmd_source vcmd_level 0 pwl(0 {vdd/2}
+ {17*tick} {vdd/2} {17*tick+20n} {vdd/2-step}
+ {33*tick} {vdd/2-step} {33*tick+20n} {vdd/2}
+ {49*tick} {vdd/2} {49*tick+20n} {vdd/2+step})
rcmd vcmd_level vcmd 10k
cw_vcmd vcmd 0 20f

* phases on the half-tick grid, each through one kit buffer as in the top level
vsense sense_level 0 pulse(0 {vdd} {4*tick} {edge} {edge} {3.5*tick-edge} {frame})
vhold hold_level 0 pulse(0 {vdd} {7.5*tick} {edge} {edge} {8.5*tick-edge} {frame})
vhold_b hold_b_level 0 pulse({vdd} 0 {7.5*tick} {edge} {edge} {8.5*tick-edge} {frame})
vforce force_level 0 pulse(0 {vdd} {8*tick} {edge} {edge} {8*tick-edge} {frame})
vforce_b force_b_level 0 pulse({vdd} 0 {8*tick} {edge} {edge} {8*tick-edge} {frame})
vclear clear_level 0 pulse({vdd} 0 {4*tick} {edge} {edge} {12*tick-edge} {frame})
vclear_b clear_b_level 0 pulse(0 {vdd} {4*tick} {edge} {edge} {12*tick-edge} {frame})
xsense_buffer sense sense_level vdd 0 sg13g2_buf_2
xhold_buffer hold hold_level vdd 0 sg13g2_buf_2
xhold_b_buffer hold_b hold_b_level vdd 0 sg13g2_buf_2
xforce_buffer force force_level vdd 0 sg13g2_buf_2
xforce_b_buffer force_b force_b_level vdd 0 sg13g2_buf_2
xclear_buffer clear clear_level vdd 0 sg13g2_buf_2
xclear_b_buffer clear_b clear_b_level vdd 0 sg13g2_buf_2
cw_sense sense 0 15f
cw_hold hold 0 15f
cw_hold_b hold_b 0 15f
cw_force force 0 15f
cw_force_b force_b 0 15f
cw_clear clear 0 15f
cw_clear_b clear_b 0 15f

xpwm cell_vdd 0 ib vcm vcmd sense hold hold_b force force_b clear clear_b req pwmgen

* req load: two actuator inputs, the pwm pin buffer, the buffer to the logic, wire
cactuator_sensor req 0 10f
cactuator_reference req 0 10f
xpwm_buffer pwm req vdd 0 sg13g2_buf_2
xlogic_buffer req_logic req vdd 0 sg13g2_buf_2
cw_req req 0 30f

.options klu method=trap xmu=0.3 reltol=2e-3 rshunt=1e10 chgtol=1e-17
.control
save v(req) v(vcm) v(xpwm.ramp) v(xpwm.input) v(xpwm.plate) i(vmeter)
let stop_time = 65*tick_bench
tran 10n $&stop_time

* req's high time in frames 1 to 3, from its rise at 4.0
let half = vdd_bench/2
let start1 = 16*tick_bench
let start2 = 32*tick_bench
let start3 = 48*tick_bench
meas tran rise1 when v(req)=$&half rise=1 td=$&start1
meas tran fall1 when v(req)=$&half fall=1 td=$&start1
meas tran rise2 when v(req)=$&half rise=1 td=$&start2
meas tran fall2 when v(req)=$&half fall=1 td=$&start2
meas tran rise3 when v(req)=$&half rise=1 td=$&start3
meas tran fall3 when v(req)=$&half fall=1 td=$&start3
let reading_m08 = ((fall1 - rise1)/tick_bench - 8)/4
let reading_0 = ((fall2 - rise2)/tick_bench - 8)/4
let reading_p08 = ((fall3 - rise3)/tick_bench - 8)/4

* ramp in the frame at vcm: slope from ticks 9 to 15, centre at tick 12
let at9 = start2 + 9*tick_bench
let at12 = start2 + 12*tick_bench
let at15 = start2 + 15*tick_bench
meas tran ramp9 find v(xpwm.ramp) at=$&at9
meas tran ramp12 find v(xpwm.ramp) at=$&at12
meas tran ramp15 find v(xpwm.ramp) at=$&at15
meas tran vcm12 find v(vcm) at=$&at12
let span_v = (ramp15 - ramp9)*8/6
let centre_offset_mv = 1e3*(ramp12 - vcm12)

* comparator delay: from the input's return to its auto-zero level to req at half vdd
let before_sample = start2 + 7.5*tick_bench - 2n
let force_start = start2 + 8*tick_bench
meas tran zero_level find v(xpwm.input) at=$&before_sample
meas tran trip when v(xpwm.input)=$&zero_level rise=1 td=$&force_start
let delay_ns = 1e9*(fall2 - trip)

let frame_end = start2 + 16*tick_bench
meas tran idd avg i(vmeter) from=$&start2 to=$&frame_end
let idd_ua = 1e6*idd

print span_v centre_offset_mv delay_ns reading_m08 reading_0 reading_p08 idd_ua
.endc
.end
