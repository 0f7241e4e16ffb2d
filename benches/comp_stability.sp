compensator ota loop gain in reset, release, p and p with d
.include ../cells/compensator.spice
.param vdd=1.2 vact=3.3
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib 10u
vcmsource vcmideal 0 {vdd/2}
rvcm vcmideal vcm 1k
* charge-amplifier output impedance
vinsource inideal 0 {vdd/2}
rin inideal in 10k
* phases from the supply, so the deck can switch states
ereset reset 0 vdd 0 1
ereset_b reset_b 0 vdd 0 0
esense sense 0 vdd 0 0
esense_b sense_b 0 vdd 0 1
ehold hold 0 vdd 0 1
ehold_b hold_b 0 vdd 0 0
* an even frame: group a's ca is the one that joins sum
eread_even read_even 0 vdd 0 0
eread_even_b read_even_b 0 vdd 0 1
vread_odd read_odd 0 0
vread_odd_b read_odd_b 0 {vdd}
vparity parity 0 0
vparity_b parity_b 0 {vdd}
vsample_odd sample_odd 0 0
vsample_odd_b sample_odd_b 0 {vdd}
vsample_even sample_even 0 0
vsample_even_b sample_even_b 0 {vdd}
vmerge_odd merge_odd 0 0
vmerge_odd_b merge_odd_b 0 {vdd}
vmerge_even merge_even 0 0
vmerge_even_b merge_even_b 0 {vdd}
xc vdd vss ib vcm in out reset reset_b sense sense_b hold hold_b parity parity_b
+ sample_odd sample_odd_b sample_even sample_even_b merge_odd merge_odd_b merge_even merge_even_b
+ read_odd read_odd_b read_even read_even_b sum select gate compensator_core
xload out vss cap_cmim w=18.2u l=18.2u
* middlebrook double injection between the input switch and the ota's inverting input
vinject gate select dc 0 ac 1
iinject 0 gate dc 0 ac 0
* dc paths for the floating nodes while sensing, open at all loop frequencies;
* rshunt (15 ms on the smallest held plate) lets the operating point converge
lselect select out 1e6
lsum sum vcm 1e6
.nodeset v(out)={vdd/2} v(gate)={vdd/2} v(select)={vdd/2} v(sum)={vdd/2} v(xc.feedback)={vdd/2}
.options method=gear reltol=1e-4 rshunt=1e10
.control
save v(gate) v(select) i(vinject)
* 0 reset; 1 released, the half tick after reset and before it (miller switch
* still closed, p branch open); 2 p alone; 3 p with d
foreach state 0 1 2 3
  if $state = 0
    alter @ereset[gain] = 1
    alter @ereset_b[gain] = 0
  else
    alter @ereset[gain] = 0
    alter @ereset_b[gain] = 1
  end
  if $state < 2
    alter @esense[gain] = 0
    alter @esense_b[gain] = 1
  else
    alter @esense[gain] = 1
    alter @esense_b[gain] = 0
  end
  if $state = 3
    alter @ehold[gain] = 0
    alter @ehold_b[gain] = 1
    alter @eread_even[gain] = 1
    alter @eread_even_b[gain] = 0
  else
    alter @ehold[gain] = 1
    alter @ehold_b[gain] = 0
    alter @eread_even[gain] = 0
    alter @eread_even_b[gain] = 1
  end
  set pm_$state = 0
  set ugf_$state = 0
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 1k 3g
  let voltage = -v(select)/v(gate)
  set voltageplot = $curplot
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 1k 3g
  let current = i(vinject)/(1-i(vinject))
  let voltage = {$voltageplot}.voltage
  let loop = (voltage*current-1)/(voltage+current+2)
  let magnitude = mag(loop)
  let phase = 180/pi*cph(loop)
  let phase = phase-360*floor((phase[0]+180)/360)
  meas ac ugf when magnitude=1 fall=1
  meas ac phaseugf find phase at=ugf
  * a phase that leads past 180 degrees is a small margin, not a large one
  let margin = 180+phaseugf
  let margin = margin-360*floor((margin+180)/360)
  set pm_$state = $&margin
  set ugf_$state = $&ugf
end
let pm_reset_deg = $pm_0
let pm_release_deg = $pm_1
let pm_p_deg = $pm_2
let pm_pd_deg = $pm_3
let ugf_reset_hz = $ugf_0
let ugf_release_hz = $ugf_1
let ugf_p_hz = $ugf_2
let ugf_pd_hz = $ugf_3
let pm_deg = pm_reset_deg
if pm_release_deg < pm_deg
  let pm_deg = pm_release_deg
end
if pm_p_deg < pm_deg
  let pm_deg = pm_p_deg
end
if pm_pd_deg < pm_deg
  let pm_deg = pm_pd_deg
end
print pm_reset_deg pm_release_deg pm_p_deg pm_pd_deg
print ugf_reset_hz ugf_release_hz ugf_p_hz ugf_pd_hz
print pm_deg
.endc
.end
