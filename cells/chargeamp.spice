.subckt chargeamp vdd vss ib vcmi vcmr sum out short sense sense_b plate plate_b

* bias from ib
* the mirrors sit at about 0.15 V of vds, below the diode's, so their
* widths carry 17% more; the tail feed sits under a cascode so that its
* ratio to the sinks holds, because lv nmos output resistance is low
xbias ib ib vss vss sg13_lv_nmos w=5u l=1u ng=1
xtail_feed tail_feed_low ib vss vss sg13_lv_nmos w=10u l=1u ng=2
xtail_feed_cas bias_p bias_ncas tail_feed_low vss sg13_lv_nmos w=26u l=1u ng=2
xbias_p bias_p bias_p vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1

* cascode gate references, fed without cascodes so that they start
xpcas_feed bias_pcas ib vss vss sg13_lv_nmos w=5u l=1u ng=1
xpcas_top pcas_mid bias_pcas vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1
xpcas_bottom bias_pcas bias_pcas pcas_mid vdd sg13_lv_pmos w=17u l=0.5u ng=1
xstart_feed bias_start ib vss vss sg13_lv_nmos w=5u l=1u ng=1
xstart bias_start bias_start vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
xncas_feed bias_ncas bias_start vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
xncas_bottom ncas_mid bias_ncas vss vss sg13_lv_nmos w=3u l=1u ng=1
xncas_top bias_ncas bias_ncas ncas_mid vss sg13_lv_nmos w=13u l=1u ng=1

* input pair, 320 uA each
* tail gm/id 11 at l 0.5u, inputs gm/id 17.6 at l 0.3u, table pmos
xtail tail bias_p vdd vdd sg13_lv_pmos w=380u l=0.5u ng=38
xin_plus fold_plus vcmi tail vdd sg13_lv_pmos w=360u l=0.3u ng=36
xin_minus fold_minus sum tail vdd sg13_lv_pmos w=360u l=0.3u ng=36

* folding sinks, 470 uA each
* gm/id 15 at l 1u, table nmos; 0.12 to 0.18 V of vds
xsink_plus fold_plus ib vss vss sg13_lv_nmos w=270u l=1u ng=54
xsink_minus fold_minus ib vss vss sg13_lv_nmos w=270u l=1u ng=54

* cascodes, 140 uA a branch
* gm/id 19.8 at l 1u, table nmos
xcas_plus mirror bias_ncas fold_plus vss sg13_lv_nmos w=180u l=1u ng=18
xcas_minus out boost_gate fold_minus vss sg13_lv_nmos w=180u l=1u ng=18

* gain boost of the output cascode
* a small amplifier holds fold_minus at fold_plus, because the plain
* cascode reaches only about 50 dB with lv nmos at 0.15 V of vds
xboost_tail boost_tail bias_p vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
xboost_minus boost_gate fold_minus boost_tail vdd sg13_lv_pmos w=4u l=0.5u ng=1
xboost_plus boost_mirror fold_plus boost_tail vdd sg13_lv_pmos w=4u l=0.5u ng=1
xboost_diode boost_mirror boost_mirror vss vss sg13_lv_nmos w=1u l=1u ng=1
xboost_load boost_gate boost_mirror vss vss sg13_lv_nmos w=1u l=1u ng=1

* low-voltage cascode mirror
* loads gm/id 15.7, cascodes gm/id 20.8, both at l 0.5u, table pmos
xload_plus load_plus mirror vdd vdd sg13_lv_pmos w=180u l=0.5u ng=18
xload_minus load_minus mirror vdd vdd sg13_lv_pmos w=180u l=0.5u ng=18
xpcas_plus mirror bias_pcas load_plus vdd sg13_lv_pmos w=400u l=0.5u ng=40
xpcas_minus out bias_pcas load_minus vdd sg13_lv_pmos w=400u l=0.5u ng=40

* sense switch closes a delay cell after the short opens, so cf never sees both
xsense_delay sense_on sense vdd vss sg13g2_dlygate4sd1_1
xsense_b_delay sense_off sense_b vdd vss sg13g2_dlygate4sd1_1

* reset switches
* out and sum sit near vcmi in reset, so one nmos serves
xshort out short sum vss sg13_lv_nmos w=4u l=0.13u ng=1
xplate_reset_n cf_plate plate vcmr vss sg13_lv_nmos w=4u l=0.13u ng=1
xplate_reset_p cf_plate plate_b vcmr vdd sg13_lv_pmos w=8u l=0.13u ng=1

* sense switch, in series with cf
xplate_sense_n cf_plate sense_on out vss sg13_lv_nmos w=10u l=0.13u ng=2
xplate_sense_p cf_plate sense_off out vdd sg13_lv_pmos w=20u l=0.13u ng=4

* feedback capacitor, 12 pF in two halves
xcf_a sum cf_plate cap_cmim w=63.19u l=63.19u
xcf_b sum cf_plate cap_cmim w=63.19u l=63.19u

.ends chargeamp
