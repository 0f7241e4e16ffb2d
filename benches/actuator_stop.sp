actuator with the clock stopped for 1 ms while en is high, req frozen high (or low)
.include ../cells/actuator.spice
.include ../sensor/sensor.spice

.param vdd=1.2 vact=3.3
.param tick=244.140625n frame={16*tick} logic_edge=0.2n
* en rises at 2 us, five frames run, and the sense edge of frame 5 is the last one
.param en_rise=2u last_edge={5*frame+4*tick}
.csparam last_edge_bench={last_edge}
.csparam vact_bench={vact}

vdd vdd 0 {vdd}
vact vact 0 {vact}
vbench bench 0 {vdd}
ven en_source 0 pwl(0 0 {en_rise} 0 {en_rise+logic_edge} {vdd})
xen_buffer en en_source bench 0 sg13g2_buf_1

* req frozen high after the last sense edge (frozen_high=1), or low after the force edge that follows it (frozen_high=0)
.param frozen_high=1
vreq req_source 0 pwl(0 0
+ {4*tick} 0 {4*tick+logic_edge} {vdd} {12*tick} {vdd} {12*tick+logic_edge} 0
+ {frame+4*tick} 0 {frame+4*tick+logic_edge} {vdd} {frame+12*tick} {vdd} {frame+12*tick+logic_edge} 0
+ {2*frame+4*tick} 0 {2*frame+4*tick+logic_edge} {vdd} {2*frame+12*tick} {vdd} {2*frame+12*tick+logic_edge} 0
+ {3*frame+4*tick} 0 {3*frame+4*tick+logic_edge} {vdd} {3*frame+12*tick} {vdd} {3*frame+12*tick+logic_edge} 0
+ {4*frame+4*tick} 0 {4*frame+4*tick+logic_edge} {vdd} {4*frame+12*tick} {vdd} {4*frame+12*tick+logic_edge} 0
+ {last_edge} 0 {last_edge+logic_edge} {vdd} {last_edge+8*tick} {vdd} {last_edge+8*tick+logic_edge} {vdd*frozen_high})
xreq_buffer req req_source bench 0 sg13g2_buf_2

xact vdd vact 0 req en e1 e2 actuator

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
save v(e1) v(e2) v(xo)
let stop_time = last_edge_bench + 1m
tran 10n $&stop_time
rusage traniter tranpoints time

* the electrodes from 10 us after the last sense edge, and the mass over the whole run
let e_high = (v(e1) + v(e2) + abs(v(e1) - v(e2)))/2
let hold_from = last_edge_bench + 10u
meas tran e_max max e_high from=$&hold_from
let e_max_v = e_max
let x_abs = abs(v(xo))
meas tran x_max max x_abs
let x_max_nm = 1e3*x_max
* the cut: the last fall of the higher electrode through 10% of vact
let lo = 0.1*vact_bench
meas tran cut when e_high=$&lo fall=last
let cut_us = 1e6*(cut - last_edge_bench)
print e_max_v x_max_nm cut_us
.endc
.end
