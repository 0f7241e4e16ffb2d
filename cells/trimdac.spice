.subckt trimdac vdd vss sense trim5 trim4 trim3 trim2 trim1 trim0 sum

* plate drivers, a set bit's plate rises with sense
xnand5_na nand5 sense nand5_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand5_nb nand5_mid trim5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand5_pa nand5 sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand5_pb nand5 trim5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdrive5_n plate5 nand5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdrive5_p plate5 nand5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnand4_na nand4 sense nand4_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand4_nb nand4_mid trim4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand4_pa nand4 sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand4_pb nand4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdrive4_n plate4 nand4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdrive4_p plate4 nand4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnand3_na nand3 sense nand3_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand3_nb nand3_mid trim3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand3_pa nand3 sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand3_pb nand3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdrive3_n plate3 nand3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdrive3_p plate3 nand3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnand2_na nand2 sense nand2_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand2_nb nand2_mid trim2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand2_pa nand2 sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand2_pb nand2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdrive2_n plate2 nand2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdrive2_p plate2 nand2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnand1_na nand1 sense nand1_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand1_nb nand1_mid trim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand1_pa nand1 sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand1_pb nand1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdrive1_n plate1 nand1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdrive1_p plate1 nand1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnand0_na nand0 sense nand0_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand0_nb nand0_mid trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnand0_pa nand0 sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnand0_pb nand0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdrive0_n plate0 nand0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdrive0_p plate0 nand0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* offset plate falls with sense, so that code 32 injects nothing
xdrive_offset_n plate_offset sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdrive_offset_p plate_offset sense vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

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
