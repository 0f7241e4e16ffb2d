trim step against displacement through the charge amplifier
.include ../cells/chargeamp.spice
.include ../cells/trimdac.spice
.include ../cells/refpair.spice
.include ../sensor/sensor.spice

.param vdd=1.2 vact=3.3
.param vcmi=0.3
.param tick=244.140625n frame={16*tick}
.param edge=20n logic_edge=0.2n
.csparam vact_bench={vact}
.csparam tick_bench={tick}

vdd vdd 0 {vdd}
vcmi_source vcmi_ideal 0 {vcmi}
vcmr_source vcmr_ideal 0 {vdd/2}

* frame phases: short except ticks 3.5 to 8, sense from 3.5 to 8, plate reset except 3 to 8.5,
* trim plates up from 4 to 8.5
vshort short_source 0 pulse({vdd} 0 {3.5*tick} {logic_edge} {logic_edge} {4.5*tick-logic_edge} {frame})
vsense sense_source 0 pulse(0 {vdd} {3.5*tick} {logic_edge} {logic_edge} {4.5*tick-logic_edge} {frame})
vsense_b sense_b_source 0 pulse({vdd} 0 {3.5*tick} {logic_edge} {logic_edge} {4.5*tick-logic_edge} {frame})
vplate plate_source 0 pulse({vdd} 0 {3*tick} {logic_edge} {logic_edge} {5.5*tick-logic_edge} {frame})
vplate_b plate_b_source 0 pulse(0 {vdd} {3*tick} {logic_edge} {logic_edge} {5.5*tick-logic_edge} {frame})
vstep step 0 pulse(0 {vdd} {4*tick} {logic_edge} {logic_edge} {4.5*tick-logic_edge} {frame})
vstep_b step_b 0 pulse({vdd} 0 {4*tick} {logic_edge} {logic_edge} {4.5*tick-logic_edge} {frame})
vlow low 0 0

* electrodes: e1 up at the sense edge and down at tick 12, the balanced width
ve1 e1_level 0 pulse(0 {vact} {4*tick} {edge} {edge} {8*tick-edge} {frame})
ve2 e2_level 0 pulse({vact} 0 {4*tick} {edge} {edge} {8*tick-edge} {frame})

.subckt trim_front vdd phases_short phases_sense phases_sense_b phases_plate phases_plate_b
+ vcmi_ideal vcmr_ideal e1_level e2_level step5 step4 step3 step2 step1 step0 step_b setpoint out
iib 0 ib 10u
rcmi vcmi_ideal vcmi 1k
rcmr vcmr_ideal vcmr 1k
xshort_buffer short phases_short vdd 0 sg13g2_buf_2
xsense_buffer sense phases_sense vdd 0 sg13g2_buf_2
xsense_b_buffer sense_b phases_sense_b vdd 0 sg13g2_buf_2
xplate_buffer plate phases_plate vdd 0 sg13g2_buf_2
xplate_b_buffer plate_b phases_plate_b vdd 0 sg13g2_buf_2
xsel_buffer sel vdd vdd 0 sg13g2_buf_2
xsel_b_buffer sel_b 0 vdd 0 sg13g2_buf_2
xca vdd 0 ib vcmi vcmr sum out short sense sense_b plate plate_b chargeamp
xtrim vdd 0 step5 step4 step3 step2 step1 step0 step_b sum trimdac
xpair vdd 0 vcmi sel sel_b mass r1 r2 sum refpair
xsensor e1 e2 mass acceleration position clamp setpoint sensor
vacceleration acceleration 0 0
vclamp clamp 0 1
re1 e1_level e1 20
re2 e2_level e2 20
* idle reference drive
rr1 r1 0 20
rr2 r2 0 20
* 10 pF compensator input
xload_a out 0 cap_cmim w=57.68u l=57.68u
xload_b out 0 cap_cmim w=57.68u l=57.68u
.ends trim_front

* codes 31 and 33 at rest, and code 32 at -10 and +10 nm (setpoint in um)
vzero_position zero_position 0 0
vplus_position plus_position 0 0.01
vminus_position minus_position 0 -0.01
xcode31 vdd short_source sense_source sense_b_source plate_source plate_b_source vcmi_ideal vcmr_ideal e1_level e2_level low step step step step step step_b zero_position out31 trim_front
xcode33 vdd short_source sense_source sense_b_source plate_source plate_b_source vcmi_ideal vcmr_ideal e1_level e2_level step low low low low step step_b zero_position out33 trim_front
xplus vdd short_source sense_source sense_b_source plate_source plate_b_source vcmi_ideal vcmr_ideal e1_level e2_level step low low low low low step_b plus_position out_plus trim_front
xminus vdd short_source sense_source sense_b_source plate_source plate_b_source vcmi_ideal vcmr_ideal e1_level e2_level step low low low low low step_b minus_position out_minus trim_front

.options method=gear reltol=1e-4
.control
save v(out31) v(out33) v(out_plus) v(out_minus)
let stop_time = 24*tick_bench
tran 5n $&stop_time

* sample where the compensator does, late in the second frame's sense phase
let sample_time = 23.4*tick_bench
meas tran out31 find v(out31) at=$&sample_time
meas tran out33 find v(out33) at=$&sample_time
meas tran out_plus find v(out_plus) at=$&sample_time
meas tran out_minus find v(out_minus) at=$&sample_time

let slope_lsb_mv = 1e3*(out33 - out31)/2
let slope_nm_mv = 1e3*(out_plus - out_minus)/20
let x_lsb_nm = slope_lsb_mv/slope_nm_mv

let mass = 0.64e-6
let stiffness = mass*(2*pi*1050)^2
let electrostatic = 140e-12*((vact_bench - 0.3)^2 + 0.3^2)/(10e-6)^2
let full_scale = 0.5*140e-12*vact_bench*(vact_bench - 0.6)/(2*10e-6*mass)
let step_pct = 100*(stiffness - electrostatic)*x_lsb_nm*1e-9/(mass*full_scale)

* a reversed trim sends the calibration search the wrong way, so it fails the row
if x_lsb_nm <= 0
  echo trim direction reversed
  let step_pct = 100
end
print step_pct x_lsb_nm slope_lsb_mv slope_nm_mv
.endc
.end
