actuator block: edges, skew, ramped enable and disable, idle quiet, supply currents
.include ../cells/actuator.spice

.param vdd=1.2 vact=3.3
.param tick=244.140625n frame={16*tick} logic_edge=0.2n
* en rises at tick 2 of frame 2 with req low, and falls at tick 10 of frame 7 with req high
.param en_rise={2*frame+2*tick} en_fall={7*frame+10*tick}
.csparam vact_bench={vact}
.csparam vdd_bench={vdd}
.csparam tick_bench={tick}
.csparam en_rise_bench={en_rise}
.csparam en_fall_bench={en_fall}

vdd vdd 0 {vdd}
vact vact 0 {vact}
* the phase buffers have their own supply, so ivdd counts the actuator alone
vbench bench 0 {vdd}

* req: sense edge at tick 4, falls at tick 12 (balanced width)
vreq req_source 0 pulse(0 {vdd} {4*tick} {logic_edge} {logic_edge} {8*tick-logic_edge} {frame})
ven en_source 0 pwl(0 0 {en_rise} 0 {en_rise+logic_edge} {vdd} {en_fall} {vdd} {en_fall+logic_edge} 0)
xreq_buffer req req_source bench 0 sg13g2_buf_2
xen_buffer en en_source bench 0 sg13g2_buf_1

xact vdd vact 0 req en e1 e2 actuator

* sensor stand-in: 140 pf to a mass node that the charge amplifier holds at 0.3 v, 15 pf to ground
c1 e1 mass 140p
c2 e2 mass 140p
cp1 e1 0 15p
cp2 e2 0 15p
rmass mass mass_source 100
vmass mass_source 0 0.3

.options klu method=trap xmu=0.3 reltol=2e-3 rshunt=1e10 chgtol=1e-17
.control
save v(e1) v(e2) v(req) v(en) i(vact) i(vdd) i(vmass) v(xact.rail) v(xact.rail_gate)
+ v(xact.req_gated) v(xact.req_gated_b) v(xact.shift) v(xact.shiftb) v(xact.a1) v(xact.a2)
+ v(xact.b1) v(xact.b2) v(xact.g1) v(xact.g2) v(xact.timer) v(xact.late) v(xact.alive)
+ v(xact.safe) v(xact.run)
let frame = 16*tick_bench
let stop_time = 12*frame
tran 10n $&stop_time
rusage totiter traniter tranpoints trancuriters

let lo = 0.1*vact_bench
let mid = 0.5*vact_bench
let hi = 0.9*vact_bench

* full-speed edges and skew in frame 6, and in frame 4, the first after the two ramp frames
foreach k 4 6
  let t_up = $k*frame + 3.5*tick_bench
  let t_down = $k*frame + 11.5*tick_bench
  meas tran e1_rise_$k trig v(e1) val=$&lo rise=1 td=$&t_up targ v(e1) val=$&hi rise=1 td=$&t_up
  meas tran e2_fall_$k trig v(e2) val=$&hi fall=1 td=$&t_up targ v(e2) val=$&lo fall=1 td=$&t_up
  meas tran e1_fall_$k trig v(e1) val=$&hi fall=1 td=$&t_down targ v(e1) val=$&lo fall=1 td=$&t_down
  meas tran e2_rise_$k trig v(e2) val=$&lo rise=1 td=$&t_down targ v(e2) val=$&hi rise=1 td=$&t_down
  meas tran e1_mid_up_$k when v(e1)=$&mid rise=1 td=$&t_up
  meas tran e2_mid_up_$k when v(e2)=$&mid fall=1 td=$&t_up
  meas tran e1_mid_down_$k when v(e1)=$&mid fall=1 td=$&t_down
  meas tran e2_mid_down_$k when v(e2)=$&mid rise=1 td=$&t_down
end
foreach k 4 6
  let a = e1_rise_$k
  let b = e2_fall_$k
  let c = e1_fall_$k
  let d = e2_rise_$k
  compose edges_$k values $&a $&b $&c $&d
  let a = abs(e1_mid_up_$k - e2_mid_up_$k)
  let b = abs(e1_mid_down_$k - e2_mid_down_$k)
  compose skews_$k values $&a $&b
end
let edge_ns = 1e9*vecmax(edges_6)
let skew_ns = 1e9*vecmax(skews_6)
let edge_first_ns = 1e9*vecmax(edges_4)
let skew_first_ns = 1e9*vecmax(skews_4)

* ramps, 10-90% of the higher electrode; the disable starts after the swap that en forces
let e_high = (v(e1) + v(e2) + abs(v(e1) - v(e2)))/2
let t_disable = en_fall_bench + 0.2u
meas tran enable_ramp trig e_high val=$&lo rise=1 td=$&en_rise_bench targ e_high val=$&hi rise=1 td=$&en_rise_bench
meas tran disable_ramp trig e_high val=$&hi fall=1 td=$&t_disable targ e_high val=$&lo fall=1 td=$&t_disable
let enable_ramp_us = 1e6*enable_ramp
let disable_ramp_us = 1e6*disable_ramp
* mean electrode current over each ramp, 155 pf moved through 80% of vact
let enable_mean_ua = 1e6*155p*0.8*vact_bench/enable_ramp
let disable_mean_ua = 1e6*155p*0.8*vact_bench/disable_ramp
meas tran enable_start when e_high=$&lo rise=1 td=$&en_rise_bench
let enable_delay_us = 1e6*(enable_start - en_rise_bench)

* supply currents over two frames of steady running and two idle frames
let run_from = 5*frame
let run_to = 7*frame
let idle_from = 10*frame
let idle_to = 12*frame
meas tran ivact_run avg i(vact) from=$&run_from to=$&run_to
meas tran ivdd_run avg i(vdd) from=$&run_from to=$&run_to
meas tran ivact_idle avg i(vact) from=$&idle_from to=$&idle_to
meas tran ivdd_idle avg i(vdd) from=$&idle_from to=$&idle_to
let ivact_run_ua = -1e6*ivact_run
let ivdd_run_ua = -1e6*ivdd_run
let ivact_idle_ua = -1e6*ivact_idle
let ivdd_idle_ua = -1e6*ivdd_idle

* idle quiet: peak-to-peak of every internal switching node over the idle frames
let idle_transitions = 0
let idle_swing_mv = 0
foreach node req_gated req_gated_b shift shiftb a1 a2 b1 b2 g1 g2 timer late alive safe run rail rail_gate
  meas tran swing_$node pp v(xact.$node) from=$&idle_from to=$&idle_to
  if 1e3*swing_$node > idle_swing_mv
    let idle_swing_mv = 1e3*swing_$node
  end
  if swing_$node > 0.5*vdd_bench
    let idle_transitions = idle_transitions + 1
  end
end
meas tran swing_e1 pp v(e1) from=$&idle_from to=$&idle_to
meas tran swing_e2 pp v(e2) from=$&idle_from to=$&idle_to
meas tran idle_e_max max e_high from=$&idle_from to=$&idle_to
let idle_e_max_mv = 1e3*idle_e_max

print edge_ns skew_ns edge_first_ns skew_first_ns
print enable_ramp_us disable_ramp_us enable_delay_us enable_mean_ua disable_mean_ua
print idle_transitions idle_swing_mv idle_e_max_mv
print ivact_run_ua ivdd_run_ua ivact_idle_ua ivdd_idle_ua
* net charge into the mass node: ramp current over one-tick windows, swap charge over 50 ns windows;
* indices on a 10 ns grid are kept as shell variables, because linearize starts a new plot
let n_tick = floor(tick_bench/10n)
let n_swap = 5
let i_en = floor(en_rise_bench/10n)
let i_dis = floor(en_fall_bench/10n)
let i_run = floor(run_from/10n)
let i_run_end = floor(run_to/10n)
let i_dis_end = i_dis + 1000
let i_en_end = i_en + 1000
let tick_window = n_tick*10n
set tick_window = "$&tick_window"
foreach name i_en i_en_end i_dis i_dis_end i_run i_run_end
  let a = $name
  set $name = "$&a"
  let a = $name + n_tick
  set tick_$name = "$&a"
  let a = $name + n_swap
  set swap_$name = "$&a"
end
linearize i(vmass)
let q = integ(-i(vmass))
let ramp_peak_ua = 1e6*vecmax(abs(q[$tick_i_en,$tick_i_en_end] - q[$i_en,$i_en_end]))/$tick_window
let disable_peak_ua = 1e6*vecmax(abs(q[$tick_i_dis,$tick_i_dis_end] - q[$i_dis,$i_dis_end]))/$tick_window
let swap_ramp_pc = 1e12*vecmax(abs(q[$swap_i_en,$swap_i_en_end] - q[$i_en,$i_en_end]))
let swap_run_pc = 1e12*vecmax(abs(q[$swap_i_run,$swap_i_run_end] - q[$i_run,$i_run_end]))
let enable_charge_pc = 1e12*(q[$i_en_end] - q[$i_en])

print ramp_peak_ua disable_peak_ua swap_ramp_pc swap_run_pc enable_charge_pc
.endc
.end
