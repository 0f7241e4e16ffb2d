.subckt trimdac vdd vss step5 step4 step3 step2 step1 step0 step_offset sum

* plate drivers, one kit buffer a plate
* the logic gates each bit with the sense phase, so a set bit's plate rises with the sense edge
xdrive5 plate5 step5 vdd vss sg13g2_buf_1
xdrive4 plate4 step4 vdd vss sg13g2_buf_1
xdrive3 plate3 step3 vdd vss sg13g2_buf_1
xdrive2 plate2 step2 vdd vss sg13g2_buf_1
xdrive1 plate1 step1 vdd vss sg13g2_buf_1
xdrive0 plate0 step0 vdd vss sg13g2_buf_1
* offset plate falls with the sense edge, so that code 32 injects nothing
xdrive_offset plate_offset step_offset vdd vss sg13g2_buf_1

* binary array, unit 46 fF (5.5u square)
* one instance a bit, each sized for 2^k units with the 0.04 fF/um edge term
xbit5 sum plate5 cap_cmim w=31.36u l=31.36u
xbit4 sum plate4 cap_cmim w=22.159u l=22.159u
xbit3 sum plate3 cap_cmim w=15.653u l=15.653u
xbit2 sum plate2 cap_cmim w=11.053u l=11.053u
xbit1 sum plate1 cap_cmim w=7.8u l=7.8u
xbit0 sum plate0 cap_cmim w=5.5u l=5.5u
xoffset sum plate_offset cap_cmim w=31.36u l=31.36u

* estimated wire load
cw_plate5 plate5 vss 5f
cw_plate4 plate4 vss 5f
cw_plate3 plate3 vss 5f
cw_plate2 plate2 vss 5f
cw_plate1 plate1 vss 5f
cw_plate0 plate0 vss 5f
cw_plate_offset plate_offset vss 5f
.ends trimdac
