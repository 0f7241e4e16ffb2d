silpend closed loop from balance at half full scale
.include ../cells/silpend.spice
.include ../sensor/sensor.spice
.param vdd=1.2 vact=3.3
.param tick=244.140625n vcmi=0.3
.param afs_g={0.5*140e-12*vact*(vact-2*vcmi)/(2*10e-6*0.64e-6)/9.80665}
.param input_fs=0.5
.param input_g={input_fs*afs_g}
* a later input step, off unless a recorded run sets it
.param step_fs={input_fs}
.param t_step=1
.param xset_um=-0.016
.param t_en=1u
.param run_frames=100
.param t_stop={t_en + (run_frames + 20)*16*tick}
* rshunt gives the held plates of the compensator a dc path for the operating point
* xmu 0.3 damps the trapezoidal rule, which otherwise rang on the small internal nodes of the
* standard cells and switches until a clock edge stalled the step
* chgtol at a gate's charge and the 10 ns step ceiling make the step control resolve every gate
* transition; with the default chgtol a step left a gate at mid-rail and newton diverged into nan
* at ss newton still diverges now and then where a comparator crossing starts the req chain;
* gear ran through there but costs about a third more, beyond the closed-loop run's time limit
.options klu method=trap xmu=0.3 reltol=2e-3 rshunt=1e10 chgtol=1e-17

* supplies, reference current and controls through real source impedances
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.2
vactsupply vact_src 0 {vact}
ractsupply vact_src vact 0.2
vrefsupply vref_src 0 {vdd}
iref vref_src iref 10u
* a sine clock sets no breakpoints, so the frame costs fewer time steps
vclk clk_src 0 sin({vdd/2} {vdd/2} 4.096meg 0 0 -90)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+5n} {vdd})
ren en_src en 1k
vbypass bypass_src 0 {vdd}
rbypass bypass_src bypass 1k

* sensor at half full scale, clamped at balance until cal_done
vacc acc 0 pwl(0 {input_g} {t_step} {input_g} {t_step+1u} {step_fs*afs_g})
bclamp clamp 0 v=0.5*(1-tanh(40*(v(cal_done)/{vdd}-0.5)))
vxset xset 0 {xset_um}

xdut vdd 0 vact iref clk en bypass e1 e2 mass pwm cal_done valid silpend
xsensor e1 e2 mass acc xo clamp xset sensor

* output loads: one standard-cell input each
xload_pwm pwm_load pwm vdd 0 sg13g2_buf_1
xload_done done_load cal_done vdd 0 sg13g2_buf_1
xload_valid valid_load valid vdd 0 sg13g2_buf_1

.tran 10n {t_stop}
.control
save v(pwm) v(cal_done) v(valid) v(xo) v(vdd) v(vact) i(vsupply) i(vactsupply) v(xdut.sum) v(mass)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata closedloop.txt v(pwm) v(cal_done) v(valid) v(xo) v(vdd) v(vact) i(vsupply) i(vactsupply)
+ v(xdut.sum) v(mass)
.endc
.end
