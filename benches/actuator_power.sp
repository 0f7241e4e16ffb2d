actuator with vact up 1 ms before vdd: both electrodes stay at 0 v until vdd is up
.include ../cells/actuator.spice
.include ../sensor/sensor.spice

.param vdd=1.2 vact=3.3
.param tick=244.140625n frame={16*tick} logic_edge=0.2n
.param supply_ramp=10u vdd_on=1m
.csparam vdd_on_bench={vdd_on}
.csparam supply_ramp_bench={supply_ramp}
.csparam vact_bench={vact}

vact vact 0 pwl(0 0 {supply_ramp} {vact})
vdd vdd 0 pwl(0 0 {vdd_on} 0 {vdd_on+supply_ramp} {vdd})

* req from a buffer on vdd, its pattern starting with the vdd ramp like the logic's; en tied to vdd
vreq req_source 0 pulse(0 {vdd} {vdd_on+4*tick} {logic_edge} {logic_edge} {8*tick-logic_edge} {frame})
xreq_buffer req req_source vdd 0 sg13g2_buf_2
xact vdd vact 0 req vdd e1 e2 actuator

* bench sensor, free; the charge amplifier in reset is 100 ohm to 0.3 v and its 12 pf feedback capacitor
* the gap-closing force has a second, pulled-in root at the operating point, so xo starts from 0
* and the clamp holds the mass there for the first microsecond
xsensor e1 e2 mass acc xo clamp xset sensor
vacc acc 0 0
vclamp clamp 0 pwl(0 1 1u 1 1.1u 0)
vxset xset 0 0
.nodeset v(xo)=0
rmass mass vcmi 100
cfeedback mass 0 12p
vvcmi vcmi 0 0.3

.options klu method=trap xmu=0.3 reltol=2e-3 rshunt=1e10 chgtol=1e-17
.control
save v(e1) v(e2) v(xo) v(vdd)
let stop_time = vdd_on_bench + supply_ramp_bench + 30u
tran 10n $&stop_time
rusage traniter tranpoints time

* electrodes from 10 us until vdd starts to rise, and the mass over the whole run
let e_high = (v(e1) + v(e2) + abs(v(e1) - v(e2)))/2
meas tran e_max max e_high from=10u to=$&vdd_on_bench
let e_max_v = e_max
let x_abs = abs(v(xo))
meas tran x_max max x_abs
let x_max_nm = 1e3*x_max
* the ramped start once vdd is up: 10% and 90% of the higher electrode
let lo = 0.1*vact_bench
let hi = 0.9*vact_bench
meas tran start_lo when e_high=$&lo rise=1 td=$&vdd_on_bench
meas tran start_hi when e_high=$&hi rise=1 td=$&vdd_on_bench
let start_us = 1e6*(start_lo - vdd_on_bench)
let start_ramp_us = 1e6*(start_hi - start_lo)
print e_max_v x_max_nm start_us start_ramp_us
.endc
.end
