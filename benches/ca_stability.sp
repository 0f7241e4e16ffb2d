charge amplifier loop gain in the sense phase
.include ../cells/chargeamp.spice
.include ../cells/trimdac.spice
.include ../cells/refpair.spice
.include ../sensor/sensor.spice

.param vdd=1.2 vact=3.3
.param vcmi=0.3

* the dc point of the four high-gain loops fails to converge at reltol 1e-4
.options reltol=1e-3

vdd vdd 0 {vdd}
vact_level vact_level 0 {vact}
vcmi_source vcmi_ideal 0 {vcmi}
vcmr_source vcmr_ideal 0 {vdd/2}
vzero zero 0 0

* phases frozen in the sense state: short and plate reset open, sense closed, code 32
xhigh_buffer high vdd vdd 0 sg13g2_buf_4
xlow_buffer low zero vdd 0 sg13g2_buf_4

.subckt sense_loop vdd high low sel_sensor sel_reference vcmi_ideal vcmr_ideal
+ e1_level e2_level r1_level r2_level sum out
iib 0 ib 10u
rcmi vcmi_ideal vcmi 1k
rcmr vcmr_ideal vcmr 1k
xca vdd 0 ib vcmi vcmr sum out low high low low high chargeamp
xtrim vdd 0 high low low low low low low sum trimdac
xpair vdd 0 vcmi sel_sensor sel_reference mass r1 r2 sum refpair
xsensor e1 e2 mass acceleration position clamp setpoint sensor
vacceleration acceleration 0 0
vclamp clamp 0 1
vsetpoint setpoint 0 0
re1 e1_level e1 20
re2 e2_level e2 20
rr1 r1_level r1 20
rr2 r2_level r2 20
* 10 pF compensator input
xload_a out 0 cap_cmim w=57.68u l=57.68u
xload_b out 0 cap_cmim w=57.68u l=57.68u
* the inductor holds sum at vcmi + vos and out near vcmr as in the sense
* phase, and is open at the frequencies of interest
vshift out shifted {vdd/2 - vcmi}
lhold shifted sum 1e6
.ends sense_loop

* e1 at vact and e2 at 0 V as in the sense phase; the idle pair at 0 V
xsensor_gain vdd high low high low vcmi_ideal vcmr_ideal vact_level zero zero zero
+ sensor_gain_sum sensor_gain_out sense_loop
xsensor_feedback vdd high low high low vcmi_ideal vcmr_ideal vact_level zero zero zero
+ sensor_feedback_sum sensor_feedback_out sense_loop
xreference_gain vdd high low low high vcmi_ideal vcmr_ideal zero zero vact_level zero
+ reference_gain_sum reference_gain_out sense_loop
xreference_feedback vdd high low low high vcmi_ideal vcmr_ideal zero zero vact_level zero
+ reference_feedback_sum reference_feedback_out sense_loop

* the loop closes inside the cell, so it is measured by shunt injection at
* its two ports: into sum for the ota gain, into out for the feedback factor
iinject_sensor_sum 0 sensor_gain_sum dc 0 ac 1
iinject_sensor_out 0 sensor_feedback_out dc 0 ac 1
iinject_reference_sum 0 reference_gain_sum dc 0 ac 1
iinject_reference_out 0 reference_feedback_out dc 0 ac 1

.control
save v(sensor_gain_sum) v(sensor_gain_out) v(sensor_feedback_sum) v(sensor_feedback_out)
+ v(reference_gain_sum) v(reference_gain_out) v(reference_feedback_sum) v(reference_feedback_out)
ac dec 40 1k 1g

let loop_sensor = -v(sensor_gain_out)/v(sensor_gain_sum)*v(sensor_feedback_sum)/v(sensor_feedback_out)
let loop_reference = -v(reference_gain_out)/v(reference_gain_sum)*v(reference_feedback_sum)/v(reference_feedback_out)
let magnitude_sensor = mag(loop_sensor)
let magnitude_reference = mag(loop_reference)
let phase_sensor = 180/pi*cph(loop_sensor)
let phase_reference = 180/pi*cph(loop_reference)
meas ac ugf_sensor when magnitude_sensor=1 fall=1
meas ac ugf_reference when magnitude_reference=1 fall=1
meas ac phase_ugf_sensor find phase_sensor at=ugf_sensor
meas ac phase_ugf_reference find phase_reference at=ugf_reference
meas ac loop_gain_low find magnitude_sensor at=1k
let ota_gain = mag(v(sensor_gain_out)/v(sensor_gain_sum))
meas ac ota_gain_low find ota_gain at=1k

* a phase that leads past 180 degrees is a small margin, not a large one
let pm_sensor_deg = 180 + phase_ugf_sensor
let pm_sensor_deg = pm_sensor_deg - 360*floor((pm_sensor_deg + 180)/360)
let pm_reference_deg = 180 + phase_ugf_reference
let pm_reference_deg = pm_reference_deg - 360*floor((pm_reference_deg + 180)/360)
let pm_deg = pm_sensor_deg
let ugf_hz = ugf_sensor
if pm_reference_deg < pm_sensor_deg
  let pm_deg = pm_reference_deg
  let ugf_hz = ugf_reference
end
let loop_gain_db = 20*log10(loop_gain_low)
let ota_gain_db = 20*log10(ota_gain_low)
print pm_deg ugf_hz pm_sensor_deg pm_reference_deg loop_gain_db ota_gain_db
.endc
.end
