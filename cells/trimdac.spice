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

* binary array of 46 fF units, 5.5u square, common centroid about bit 0
* separate instances, so that each unit draws its own mismatch
* bit 5, 32 units
xbit5_01 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_02 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_03 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_04 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_05 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_06 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_07 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_08 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_09 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_10 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_11 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_12 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_13 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_14 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_15 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_16 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_17 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_18 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_19 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_20 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_21 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_22 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_23 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_24 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_25 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_26 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_27 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_28 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_29 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_30 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_31 sum plate5 cap_cmim w=5.5u l=5.5u
xbit5_32 sum plate5 cap_cmim w=5.5u l=5.5u
* bit 4, 16 units
xbit4_01 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_02 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_03 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_04 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_05 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_06 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_07 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_08 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_09 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_10 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_11 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_12 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_13 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_14 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_15 sum plate4 cap_cmim w=5.5u l=5.5u
xbit4_16 sum plate4 cap_cmim w=5.5u l=5.5u
* bit 3, 8 units
xbit3_01 sum plate3 cap_cmim w=5.5u l=5.5u
xbit3_02 sum plate3 cap_cmim w=5.5u l=5.5u
xbit3_03 sum plate3 cap_cmim w=5.5u l=5.5u
xbit3_04 sum plate3 cap_cmim w=5.5u l=5.5u
xbit3_05 sum plate3 cap_cmim w=5.5u l=5.5u
xbit3_06 sum plate3 cap_cmim w=5.5u l=5.5u
xbit3_07 sum plate3 cap_cmim w=5.5u l=5.5u
xbit3_08 sum plate3 cap_cmim w=5.5u l=5.5u
* bit 2, 4 units
xbit2_01 sum plate2 cap_cmim w=5.5u l=5.5u
xbit2_02 sum plate2 cap_cmim w=5.5u l=5.5u
xbit2_03 sum plate2 cap_cmim w=5.5u l=5.5u
xbit2_04 sum plate2 cap_cmim w=5.5u l=5.5u
* bit 1, 2 units
xbit1_01 sum plate1 cap_cmim w=5.5u l=5.5u
xbit1_02 sum plate1 cap_cmim w=5.5u l=5.5u
* bit 0, 1 unit
xbit0 sum plate0 cap_cmim w=5.5u l=5.5u
* offset, 32 units, so that code 32 injects nothing
xoffset_01 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_02 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_03 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_04 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_05 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_06 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_07 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_08 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_09 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_10 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_11 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_12 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_13 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_14 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_15 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_16 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_17 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_18 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_19 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_20 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_21 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_22 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_23 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_24 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_25 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_26 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_27 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_28 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_29 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_30 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_31 sum plate_offset cap_cmim w=5.5u l=5.5u
xoffset_32 sum plate_offset cap_cmim w=5.5u l=5.5u
* dummy ring, 48 units, both plates on vss
xdummy_01 vss vss cap_cmim w=5.5u l=5.5u
xdummy_02 vss vss cap_cmim w=5.5u l=5.5u
xdummy_03 vss vss cap_cmim w=5.5u l=5.5u
xdummy_04 vss vss cap_cmim w=5.5u l=5.5u
xdummy_05 vss vss cap_cmim w=5.5u l=5.5u
xdummy_06 vss vss cap_cmim w=5.5u l=5.5u
xdummy_07 vss vss cap_cmim w=5.5u l=5.5u
xdummy_08 vss vss cap_cmim w=5.5u l=5.5u
xdummy_09 vss vss cap_cmim w=5.5u l=5.5u
xdummy_10 vss vss cap_cmim w=5.5u l=5.5u
xdummy_11 vss vss cap_cmim w=5.5u l=5.5u
xdummy_12 vss vss cap_cmim w=5.5u l=5.5u
xdummy_13 vss vss cap_cmim w=5.5u l=5.5u
xdummy_14 vss vss cap_cmim w=5.5u l=5.5u
xdummy_15 vss vss cap_cmim w=5.5u l=5.5u
xdummy_16 vss vss cap_cmim w=5.5u l=5.5u
xdummy_17 vss vss cap_cmim w=5.5u l=5.5u
xdummy_18 vss vss cap_cmim w=5.5u l=5.5u
xdummy_19 vss vss cap_cmim w=5.5u l=5.5u
xdummy_20 vss vss cap_cmim w=5.5u l=5.5u
xdummy_21 vss vss cap_cmim w=5.5u l=5.5u
xdummy_22 vss vss cap_cmim w=5.5u l=5.5u
xdummy_23 vss vss cap_cmim w=5.5u l=5.5u
xdummy_24 vss vss cap_cmim w=5.5u l=5.5u
xdummy_25 vss vss cap_cmim w=5.5u l=5.5u
xdummy_26 vss vss cap_cmim w=5.5u l=5.5u
xdummy_27 vss vss cap_cmim w=5.5u l=5.5u
xdummy_28 vss vss cap_cmim w=5.5u l=5.5u
xdummy_29 vss vss cap_cmim w=5.5u l=5.5u
xdummy_30 vss vss cap_cmim w=5.5u l=5.5u
xdummy_31 vss vss cap_cmim w=5.5u l=5.5u
xdummy_32 vss vss cap_cmim w=5.5u l=5.5u
xdummy_33 vss vss cap_cmim w=5.5u l=5.5u
xdummy_34 vss vss cap_cmim w=5.5u l=5.5u
xdummy_35 vss vss cap_cmim w=5.5u l=5.5u
xdummy_36 vss vss cap_cmim w=5.5u l=5.5u
xdummy_37 vss vss cap_cmim w=5.5u l=5.5u
xdummy_38 vss vss cap_cmim w=5.5u l=5.5u
xdummy_39 vss vss cap_cmim w=5.5u l=5.5u
xdummy_40 vss vss cap_cmim w=5.5u l=5.5u
xdummy_41 vss vss cap_cmim w=5.5u l=5.5u
xdummy_42 vss vss cap_cmim w=5.5u l=5.5u
xdummy_43 vss vss cap_cmim w=5.5u l=5.5u
xdummy_44 vss vss cap_cmim w=5.5u l=5.5u
xdummy_45 vss vss cap_cmim w=5.5u l=5.5u
xdummy_46 vss vss cap_cmim w=5.5u l=5.5u
xdummy_47 vss vss cap_cmim w=5.5u l=5.5u
xdummy_48 vss vss cap_cmim w=5.5u l=5.5u
.ends trimdac
