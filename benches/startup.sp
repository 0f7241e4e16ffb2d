silpend start-up of the bias and the self-biased blocks from enable
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/trimdac.spice
.include ../cells/refpair.spice
.include ../cells/compensator.spice
.include ../cells/pwmgen.spice
.include ../sensor/sensor.spice
.param vdd=1.2 vact=3.3
.param t_en=1u
* xmu 0.3 damps the trapezoidal rule, which rang point to point on the ammeter currents
.options klu method=trap xmu=0.3 reltol=1e-3 chgtol=1e-17

* supplies, one ammeter a block
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.2
vdd_ca vdd vdd_ca 0
vdd_comp vdd vdd_comp 0
vdd_pwm vdd vdd_pwm 0
vrefsupply vref_src 0 {vdd}
iref vref_src iref 10u
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+5n} {vdd})
ren en_src en 1k
* bias_en follows en through the logic and one kit buffer; here through the buffer alone
xbuf_bias_en bias_en en vdd 0 sg13g2_buf_1

* phases held as the logic leaves them before its first frame: front end and compensator in
* reset, pulse-width generator cleared, reference pair selected
vhigh high_src 0 {vdd}
vlow low_src 0 0
xbuf_high high high_src vdd 0 sg13g2_buf_2
xbuf_low low low_src vdd 0 sg13g2_buf_2

xbias vdd 0 iref bias_en ib_ca_out ib_comp_out ib_pwm_out vcmi vcmr vcm bias
vib_ca ib_ca_out ib_ca 0
vib_comp ib_comp_out ib_comp 0
vib_pwm ib_pwm_out ib_pwm 0
xca vdd_ca 0 ib_ca vcmi vcmr sum vx high low high high low chargeamp
xtrim vdd 0 low low low low low low high sum trimdac
xref vdd 0 vcmi low high mass r1 r2 sum refpair
xcomp vdd_comp 0 ib_comp vcm vx vcmd high low low high high low low high low high low high
+ low high low high low high low high compensator
xpwm vdd_pwm 0 ib_pwm vcm vcmd low low high low high high low req pwmgen

* electrodes idle at 0 V, mass on vcmi through the select
xsensor e1 e2 mass acc xo clamp xset sensor
re1 e1 0 20
re2 e2 0 20
rr1 r1 0 20
rr2 r2 0 20
vacc acc 0 0
vclamp clamp 0 1
vxset xset 0 0

* loads: compensator input on vx, comparator and actuator inputs on req
xload_req load_req req vdd 0 sg13g2_buf_2

.tran 50n 151u
.control
save v(en) v(vdd) v(vcmi) v(vcmr) v(vcm) i(vib_ca) i(vib_comp) i(vib_pwm) i(vdd_ca) i(vdd_comp) i(vdd_pwm)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.txt v(en) v(vdd) v(vcmi) v(vcmr) v(vcm) i(vib_ca) i(vib_comp) i(vib_pwm) i(vdd_ca) i(vdd_comp) i(vdd_pwm)
echo "v(vcmi) v(vcmr) v(vcm) i(vib_ca) i(vib_comp) i(vib_pwm) i(vdd_ca) i(vdd_comp) i(vdd_pwm)" > startup_signals.txt
.endc
.end
