silpend core noise in the sense phase, estimate for the dynamic range
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/trimdac.spice
.include ../cells/refpair.spice
.include ../sensor/sensor.spice
.param vdd=1.2 vact=3.3

* supplies and reference current
vsupply vdd 0 {vdd}
vrefsupply vref_src 0 {vdd}
iref vref_src iref 10u
ven en 0 {vdd}

* sense state: reset open, sensor selected, trim at mid-scale with its plates stepped
vhigh high 0 {vdd}
vlow low 0 0
* e1 carries the AC probe for the sensitivity; e2 is the other driven electrode
ve1 e1 0 dc {vact} ac 1
ve2 e2 0 0
vacc acc 0 0
vclamp clamp 0 1
vxset xset 0 0

xbias vdd 0 iref en ib_ca ib_comp ib_pwm vcmi vcmr vcm bias
xca vdd 0 ib_ca vcmi vcmr sum vx low high low low high chargeamp
xtrim vdd 0 high low low low low low low sum trimdac
xref vdd 0 vcmi high low mass r1 r2 sum refpair
xsensor e1 e2 mass acc xo clamp xset sensor
vr1 r1 0 0
vr2 r2 0 {vact}

* the other bias outputs into their blocks' diode loads
xdiode_comp ib_comp ib_comp 0 0 sg13_lv_nmos w=2u l=1u
xdiode_pwm ib_pwm ib_pwm 0 0 sg13_lv_nmos w=2u l=1u

* compensator input capacitance as the load
xload1 vx 0 cap_cmim w=58u l=58u
xload2 vx 0 cap_cmim w=58u l=58u

* the inductor holds sum at vcmi + vos and vx near vcmr, as in the sense phase, and is open at the
* frequencies of interest; a resistor from vx to sum put vx at vcmi, where the output cascode
* leaves saturation at ff
* 0.3 V is the design's vcmi
vshift vx shifted {vdd/2 - 0.3}
lhold shifted sum 1e6

.control
save all
op
ac lin 1 10k 10k
let gain_e1 = abs(v(vx))
print gain_e1
noise v(vx) ve1 dec 40 100 3g
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata noise.txt onoise_spectrum
setplot noise2
print onoise_total
setplot ac1
echo "gain_e1 = $&gain_e1" > gain.txt
.endc
.end
