.subckt compensator vdd vss ib vcm in out rst dj par
* out - vcm = kp e(n) + kd (1.5 e(n) - 2 e(n-1) + 0.5 e(n-2)), e = in - vcm
xcore vdd vss ib vcm in out rst dj par sum gate gate compensator_core
.ends compensator

* core, with the loop open between select and gate for the stability bench
.subckt compensator_core vdd vss ib vcm in out rst dj par sum select gate

* ota: nmos pair, cascoded, for headroom at vcm 0.54 v (ss)
xbias ib ib vss vss sg13_lv_nmos w=12u l=1u ng=2
* gm/id 20 at l 1u, table nmos; low vdsat for the tail at ss
xtail tail ib vss vss sg13_lv_nmos w=26.4u l=1u ng=4
* 22 ua: 20 for the pair, 2 for the cascode bias
xinm pairm gate tail vss sg13_lv_nmos w=12u l=1u ng=2
xinp pairp sum tail vss sg13_lv_nmos w=12u l=1u ng=2
* gm/id 20 at l 1u, table nmos
xcascodem mirror cascode pairm vss sg13_lv_nmos w=8u l=0.5u ng=2
xcascodep stage1 cascode pairp vss sg13_lv_nmos w=8u l=0.5u ng=2
* the bare pair's gds held the ota to 48 db
xcascodebias cascode cascode tail vss sg13_lv_nmos w=0.5u l=2u
* 2 ua at 13x the cascodes' density: 0.1 v across the pair
xcascodesink pfeed ib vss vss sg13_lv_nmos w=2.4u l=1u
xcascodediode pfeed pfeed vdd vdd sg13_lv_pmos w=2u l=1u
xcascodesource cascode pfeed vdd vdd sg13_lv_pmos w=2u l=1u
xload mirror mirror vdd vdd sg13_lv_pmos w=8.7u l=1u ng=2
xloadout stage1 mirror vdd vdd sg13_lv_pmos w=8.7u l=1u ng=2
* gm/id 10 at l 1u, table pmos; gm/gds 140
xdrive out stage1 vdd vdd sg13_lv_pmos w=69.6u l=1u ng=8
* 8x the load for zero systematic offset, 80 ua
xsink out ib vss vss sg13_lv_nmos w=96u l=1u ng=16
* 8x the bias diode
xmiller stage1 out cap_cmim w=6.3u l=6.3u
* 60 ff: about 4 mhz loop crossover at the sense gain of 72
xmillerswitch stage1 zero rst_late rst_late_b vdd vss compensator_switch wn=40u wp=80u
* wide: stage1 is near mid-rail (1.5 kohm at ss); opens late, once cg holds
* the offset, or its kick on out lands in cg
xzero zero millerbig vss rppd w=1u l=4.5u
* 1.2 kohm with the switch: rhp zero of the reset loop
xmillerbig millerbig out cap_cmim w=46u l=46u
* 3.2 pf, reset only: unity gain with cg on out

* feedback: gain 1 + cg/cf = 72 while sensing; unity and offset storage in reset
xfeedback feedback out cap_cmim w=5.7u l=5.7u
* 50 ff
xground feedback vcm cap_cmim w=48.2u l=48.2u
* 3.5 pf
xshort feedback out rst rst_b vdd vss compensator_switch wn=4u wp=4u
* kept out of the reset loop: its resistance with cg is a pole
xloopreset select out vcm_on vcm_on_b vdd vss compensator_switch wn=4u wp=4u
xloopsense select feedback in_on in_on_b vdd vss compensator_switch wn=4u wp=4u
* equal n and p widths where a held node lets go: channel charges cancel
* (2:1 gave 50 mv at out)

* summing node
xsumreset sum vcm rst rst_b vdd vss compensator_switch wn=4u wp=4u
* 40 kohm at ss: sum and cg must equalize within the reset, as 1 mv left on
* feedback moves out by 70 mv
xfix sum vcm cap_cmim w=20u l=20u
* trims kp; 10.9 pf on sum with ca joined

* p branch, tracks in from 3.5
xproportional sum pbottom cap_cmim w=5.7u l=5.7u
* 50 ff: kp = 72 x 50 ff / 4.5 pf, less the ota's gain error
xpin pbottom in in_on in_on_b vdd vss compensator_switch wn=1u wp=2u
xpvcm pbottom vcm vcm_on vcm_on_b vdd vss compensator_switch wn=1u wp=2u

* d branch on e(n), from dj to rst
xderivative sum dbottom cap_cmim w=49.5u l=49.5u
* 3.7 pf: kp + 1.5 kd = 24.8 on e(n); trims the run dc gain to kp
xdin dbottom in djoin djoin_b vdd vss compensator_switch wn=4u wp=8u
xdvcm dbottom vcm dhold dhold_b vdd vss compensator_switch wn=4u wp=8u
* kick-back cancel: loads in until the d capacitor joins, then lets go
xcancel in cancel cap_cmim w=49.5u l=49.5u
xcin cancel in cin cin_b vdd vss compensator_switch wn=4u wp=8u
xcvcm cancel vcm cvcm cvcm_b vdd vss compensator_switch wn=4u wp=8u

* d history: group a samples e(n) when par is high, group b when low; ca keeps -e,
* cb +e; before a frame, the last group's ca shares charge with this group's cb:
* (4 (-e(n-1)) + e(n-2)) / 5 = 0.4 (-2 e(n-1) + 0.5 e(n-2)); ca then joins sum
xalarge1 alarge2 alarge1 cap_cmim w=31.6u l=31.6u
xalarge2 alarge2 alarge1 cap_cmim w=31.6u l=31.6u
xalarge3 alarge2 alarge1 cap_cmim w=31.6u l=31.6u
xalarge4 alarge2 alarge1 cap_cmim w=31.6u l=31.6u
* ca 6.0 pf as four unit cells, so the 4:1 merge ratio holds with edge capacitance
xasmall asmall1 asmall2 cap_cmim w=31.6u l=31.6u
* cb 1.5 pf; plus plates float while held
xblarge1 blarge2 blarge1 cap_cmim w=31.6u l=31.6u
xblarge2 blarge2 blarge1 cap_cmim w=31.6u l=31.6u
xblarge3 blarge2 blarge1 cap_cmim w=31.6u l=31.6u
xblarge4 blarge2 blarge1 cap_cmim w=31.6u l=31.6u
xbsmall bsmall1 bsmall2 cap_cmim w=31.6u l=31.6u

* group a switches: about 15 kohm at ss on each of ca's paths, for 50 ns on
* sampling and on joining sum (a 1u/2u gate is 60 kohm at mid-rail there)
xalarge1in alarge1 in sample_a sample_a_b vdd vss compensator_switch wn=10u wp=20u
xalarge1vcm alarge1 vcm alarge1vcm alarge1vcm_b vdd vss compensator_switch wn=10u wp=10u
xalarge2vcm alarge2 vcm alarge2vcm alarge2vcm_b vdd vss compensator_switch wn=8u wp=8u
xaread alarge2 sum read_a read_a_b vdd vss compensator_switch wn=6u wp=6u
xamerge alarge2 bsmall1 merge_a merge_a_b vdd vss compensator_switch wn=4u wp=4u
xasmall1in asmall1 in sample_a sample_a_b vdd vss compensator_switch wn=3u wp=6u
xasmall2vcm asmall2 vcm asmall2vcm asmall2vcm_b vdd vss compensator_switch wn=3u wp=3u
* group b switches
xblarge1in blarge1 in sample_b sample_b_b vdd vss compensator_switch wn=10u wp=20u
xblarge1vcm blarge1 vcm blarge1vcm blarge1vcm_b vdd vss compensator_switch wn=10u wp=10u
xblarge2vcm blarge2 vcm blarge2vcm blarge2vcm_b vdd vss compensator_switch wn=8u wp=8u
xbread blarge2 sum read_b read_b_b vdd vss compensator_switch wn=6u wp=6u
xbmerge blarge2 asmall1 merge_b merge_b_b vdd vss compensator_switch wn=4u wp=4u
xbsmall1in bsmall1 in sample_b sample_b_b vdd vss compensator_switch wn=3u wp=6u
xbsmall2vcm bsmall2 vcm bsmall2vcm bsmall2vcm_b vdd vss compensator_switch wn=3u wp=3u

* phases
xirst rst rst_b vdd vss compensator_inverter
* rst delayed 1 ns, break before make
xd1 rst delay1 vdd vss compensator_slow
xd2 delay1 delay2 vdd vss compensator_slow
xd3 delay2 rst_late_b vdd vss compensator_slow
xd4 rst_late_b rst_late vdd vss compensator_slow
* vcm_on opens at once and closes late; in_on the reverse
xvcmon rst rst_late vcm_on_b vdd vss compensator_nand2
xivcmon vcm_on_b vcm_on vdd vss compensator_inverter
xinon rst rst_late in_on vdd vss compensator_nor2
xiinon in_on in_on_b vdd vss compensator_inverter
* join latch, set by dj, cleared by rst: nothing moves at 7.5, where pwmgen samples
xjoinset dj join_raw join_raw_b vdd vss compensator_nor2
xjoinreset rst join_raw_b join_raw vdd vss compensator_nor2
xij1 join_raw join_b vdd vss compensator_inverter
xij2 join_b join vdd vss compensator_inverter
xjd1 join joindelay1 vdd vss compensator_slow
xjd2 joindelay1 joindelay2 vdd vss compensator_slow
xjd3 joindelay2 join_late_b vdd vss compensator_slow
xjd4 join_late_b join_late vdd vss compensator_slow
* d capacitor bottom
xdjoin rst join_late_b djoin vdd vss compensator_nor2
xidjoin djoin djoin_b vdd vss compensator_inverter
xrising rst_b rst_late rising vdd vss compensator_nor2
xdhold join rising dhold vdd vss compensator_nor2
xidhold dhold dhold_b vdd vss compensator_inverter
* cancel capacitor bottom
xcvcmgate rst rst_late join cvcm vdd vss compensator_nor3
xicvcm cvcm cvcm_b vdd vss compensator_inverter
xcingate vcm_on_b join_late_b cin vdd vss compensator_nand2
xicin cin cin_b vdd vss compensator_inverter
* hold caps sampled: ending marks 7.5 to 8.0
xjoinorrst join rst joinrst_b vdd vss compensator_nor2
xend joinrst_b dj rst_late ending vdd vss compensator_nor3
xiending ending ending_b vdd vss compensator_inverter
* parity
xipar par par_b vdd vss compensator_inverter
xipar2 par_b par_a vdd vss compensator_inverter
* parity of the last sense, so merges happen before sensing only
xlatchin par latch rst_b rst vdd vss compensator_switch wn=0.3u wp=0.6u
xlatchinv latch last_b vdd vss compensator_inverter
xlatchinv2 last_b last vdd vss compensator_inverter
xlatchhold last latch rst rst_b vdd vss compensator_switch wn=0.3u wp=0.6u

* group a
xsa in_on par_a sample_a_b vdd vss compensator_nand2
xisa sample_a_b sample_a vdd vss compensator_inverter
xafv vcm_on_b par_a alarge1vcm vdd vss compensator_nand2
xiafv alarge1vcm alarge1vcm_b vdd vss compensator_inverter
xasv par_a rst_late_b ending_b alarge2vcm_b vdd vss compensator_nand3
xiasv alarge2vcm_b alarge2vcm vdd vss compensator_inverter
xra join par_b read_a_b vdd vss compensator_nand2
xira read_a_b read_a vdd vss compensator_inverter
xma rst par_b last merge_a_b vdd vss compensator_nand3
xima merge_a_b merge_a vdd vss compensator_inverter
xash par_a ending asmall2vcm vdd vss compensator_nand2
xiash asmall2vcm asmall2vcm_b vdd vss compensator_inverter
* group b
xsb in_on par_b sample_b_b vdd vss compensator_nand2
xisb sample_b_b sample_b vdd vss compensator_inverter
xbfv vcm_on_b par_b blarge1vcm vdd vss compensator_nand2
xibfv blarge1vcm blarge1vcm_b vdd vss compensator_inverter
xbsv par_b rst_late_b ending_b blarge2vcm_b vdd vss compensator_nand3
xibsv blarge2vcm_b blarge2vcm vdd vss compensator_inverter
xrb join par_a read_b_b vdd vss compensator_nand2
xirb read_b_b read_b vdd vss compensator_inverter
xmb rst par_a last_b merge_b_b vdd vss compensator_nand3
ximb merge_b_b merge_b vdd vss compensator_inverter
xbsh par_b ending bsmall2vcm vdd vss compensator_nand2
xibsh bsmall2vcm bsmall2vcm_b vdd vss compensator_inverter

* estimated wire load
cw_sum sum vss 20f
cw_feedback feedback vss 10f
cw_select select vss 5f
cw_stage1 stage1 vss 5f
cw_out out vss 20f
cw_asmall1 asmall1 vss 5f
cw_bsmall1 bsmall1 vss 5f
cw_alarge2 alarge2 vss 10f
cw_blarge2 blarge2 vss 10f
.ends compensator_core

* transmission gate
.subckt compensator_switch a b on off vdd vss wn=1u wp=2u
xn a on b vss sg13_lv_nmos w={wn} l=0.13u
xp a off b vdd sg13_lv_pmos w={wp} l=0.13u
.ends compensator_switch

.subckt compensator_inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends compensator_inverter

* slow inverter for delays
.subckt compensator_slow a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=1u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=1u
.ends compensator_slow

.subckt compensator_nand2 a b y vdd vss
xn1 y a mid vss sg13_lv_nmos w=0.6u l=0.13u
xn2 mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
xp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends compensator_nand2

.subckt compensator_nand3 a b c y vdd vss
xn1 y a mid1 vss sg13_lv_nmos w=0.9u l=0.13u
xn2 mid1 b mid2 vss sg13_lv_nmos w=0.9u l=0.13u
xn3 mid2 c vss vss sg13_lv_nmos w=0.9u l=0.13u
xp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp3 y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends compensator_nand3

.subckt compensator_nor2 a b y vdd vss
xn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1 mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xp2 y b mid vdd sg13_lv_pmos w=1.2u l=0.13u
.ends compensator_nor2

.subckt compensator_nor3 a b c y vdd vss
xn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xn3 y c vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1 mid1 a vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xp2 mid2 b mid1 vdd sg13_lv_pmos w=1.8u l=0.13u
xp3 y c mid2 vdd sg13_lv_pmos w=1.8u l=0.13u
.ends compensator_nor3
