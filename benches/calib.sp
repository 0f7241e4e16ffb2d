silpend calibration at zero input, trimmed and untrimmed readout
.include ../cells/silpend.spice
.include ../sensor/sensor.spice
.param vdd=1.2 vact=3.3
.param tick=244.140625n
.param t_en=1u
* each readout settles and then reads two windows of 6 frames that must agree; the trimmed one
* starts with two ramp frames and two without the d branch
.param cal_frames=30
.param trimmed_frames=28
.param untrimmed_frames=25
.param t_bypass={t_en + (cal_frames + trimmed_frames + 0.4)*16*tick}
.param t_stop={t_en + (cal_frames + trimmed_frames + untrimmed_frames + 1.5)*16*tick}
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
vbypass bypass_src 0 pwl(0 0 {t_bypass} 0 {t_bypass+5n} {vdd})
rbypass bypass_src bypass 1k

* sensor at zero input, at rest until just before enable, then free;
* a free mass can leave gmin stepping at the singular end of its gap
vacc acc 0 0
vclamp clamp 0 pwl(0 1 {t_en/2} 1 {t_en/2+50n} 0)
vxset xset 0 0

xdut vdd 0 vact iref clk en bypass e1 e2 mass pwm cal_done valid silpend
xsensor e1 e2 mass acc xo clamp xset sensor

* output loads: one standard-cell input each
xload_pwm pwm_load pwm vdd 0 sg13g2_buf_1
xload_done done_load cal_done vdd 0 sg13g2_buf_1
xload_valid valid_load valid vdd 0 sg13g2_buf_1

.tran 10n {t_stop}
.control
save v(pwm) v(cal_done) v(en) v(bypass) v(xo) v(vdd)
+ v(xdut.step5) v(xdut.step4) v(xdut.step3) v(xdut.step2) v(xdut.step1) v(xdut.step0)
+ v(xdut.vcmi) v(xdut.vcmr) v(xdut.vcm) v(xdut.ib_ca) v(xdut.ib_comp) v(xdut.ib_pwm)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata calib.txt v(pwm) v(cal_done) v(en) v(bypass) v(xo) v(vdd)
+ v(xdut.step5) v(xdut.step4) v(xdut.step3) v(xdut.step2) v(xdut.step1) v(xdut.step0)
+ v(xdut.vcmi) v(xdut.vcmr) v(xdut.vcm) v(xdut.ib_ca) v(xdut.ib_comp) v(xdut.ib_pwm)
.endc
.end
