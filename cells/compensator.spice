.subckt compensator vdd vss ib vcm in out reset reset_b sense sense_b hold hold_b parity parity_b
+ sample_odd sample_odd_b sample_even sample_even_b merge_odd merge_odd_b merge_even merge_even_b
+ read_odd read_odd_b read_even read_even_b
* out - vcm = kp e(n) + kd (1.5 e(n) - 2 e(n-1) + 0.5 e(n-2)), e = in - vcm
* every phase comes from the control logic; the cell has no gates
xcore vdd vss ib vcm in out reset reset_b sense sense_b hold hold_b parity parity_b
+ sample_odd sample_odd_b sample_even sample_even_b merge_odd merge_odd_b merge_even merge_even_b
+ read_odd read_odd_b read_even read_even_b sum gate gate compensator_core
.ends compensator

* core, with the loop open between select and gate for the stability bench
.subckt compensator_core vdd vss ib vcm in out reset reset_b sense sense_b hold hold_b parity parity_b
+ sample_odd sample_odd_b sample_even sample_even_b merge_odd merge_odd_b merge_even merge_even_b
+ read_odd read_odd_b read_even read_even_b sum select gate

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
xmillerswitch stage1 zero sense_b sense vdd vss compensator_switch wn=40u wp=80u
* wide: stage1 is near mid-rail (1.5 kohm at ss); opens at 4.0, half a tick after
* the reset switches, or its kick on out lands in cg
xzero zero millerbig vss rppd w=1u l=4.5u
* 1.2 kohm with the switch: rhp zero of the reset loop
xmillerbig millerbig out cap_cmim w=46u l=46u
* 3.2 pf, reset only: unity gain with cg on out

* feedback: gain 1 + cg/cf = 72 while sensing; unity and offset storage in reset
xfeedback feedback out cap_cmim w=5.7u l=5.7u
* 50 ff
xground feedback vcm cap_cmim w=48.2u l=48.2u
* 3.5 pf
xshort feedback out reset reset_b vdd vss compensator_switch wn=4u wp=4u
* kept out of the reset loop: its resistance with cg is a pole
xloopreset select out reset reset_b vdd vss compensator_switch wn=4u wp=4u
xloopsense select feedback reset_b reset vdd vss compensator_switch wn=4u wp=4u
* equal n and p widths where a held node lets go: channel charges cancel
* (2:1 gave 50 mv at out)
* the loop switches share an edge: either order is harmless, as the short
* joins out and feedback too

* summing node
xsumreset sum vcm reset reset_b vdd vss compensator_switch wn=4u wp=4u
* 40 kohm at ss: sum and cg must equalize within the reset, as 1 mv left on
* feedback moves out by 70 mv
xfix sum vcm cap_cmim w=20u l=20u
* trims kp; 10.9 pf on sum with ca joined

* p branch, tracks in from 4.0
xproportional sum pbottom cap_cmim w=5.7u l=5.7u
* 50 ff: kp = 72 x 50 ff / 4.5 pf, less the ota's gain error
xpin pbottom in sense sense_b vdd vss compensator_switch wn=1u wp=2u
xpvcm pbottom vcm reset reset_b vdd vss compensator_switch wn=1u wp=2u

* d branch on e(n), from 4.5 to 8.0
xderivative sum dbottom cap_cmim w=49.4u l=49.4u
* 3.7 pf: kp + 1.5 kd = 24.8 on e(n); sets the run dc gain to kp, 0.80 settled
xdineven dbottom in read_even read_even_b vdd vss compensator_switch wn=4u wp=8u
xdinodd dbottom in read_odd read_odd_b vdd vss compensator_switch wn=4u wp=8u
xdvcm dbottom vcm hold hold_b vdd vss compensator_switch wn=4u wp=8u
* hold falls on the read's edge: a floating dbottom would take cd off sum and
* raise the p gain sixfold, while a skew-long overlap moves only a few fc
* the join draws about cd e from in, which the charge amplifier must restore by
* 7.5; a capacitor shorted onto in cannot cancel it, as it moves no net charge

* d history: group a samples e(n) in odd frames (parity high), group b in even
* ones, both capacitors on their minus plates at 7.5; ca keeps -e and cb, turned
* over, +e; at each frame start the last group's ca shares charge with this
* group's cb: (4 (-e(n-1)) + e(n-2)) / 5 = 0.4 (-2 e(n-1) + 0.5 e(n-2)); ca then
* joins sum
xalarge1 alarge2 alarge1 cap_cmim w=31.6u l=31.6u
xalarge2 alarge2 alarge1 cap_cmim w=31.6u l=31.6u
xalarge3 alarge2 alarge1 cap_cmim w=31.6u l=31.6u
xalarge4 alarge2 alarge1 cap_cmim w=31.6u l=31.6u
* ca 6.0 pf as four unit cells, so the 4:1 merge ratio holds with edge capacitance
xasmall asmall1 asmall2 cap_cmim w=31.6u l=31.6u
* cb 1.5 pf; its plus plate floats only from the frame start to the merge
xblarge1 blarge2 blarge1 cap_cmim w=31.6u l=31.6u
xblarge2 blarge2 blarge1 cap_cmim w=31.6u l=31.6u
xblarge3 blarge2 blarge1 cap_cmim w=31.6u l=31.6u
xblarge4 blarge2 blarge1 cap_cmim w=31.6u l=31.6u
xbsmall bsmall1 bsmall2 cap_cmim w=31.6u l=31.6u

* held plates see single switches only: the node between two series switches
* carries charge from plate to plate, and the d filter's dc zero multiplies
* such errors twentyfold
* plus plates reach in through a timed switch and a parity switch, each twice
* the single width (15 kohm at ss on ca's path); the node between them meets
* only driven plates
* ca's plus plate lets go of in at 8.5, cb's at 8.0 while in is still e(n);
* both then wait on vcm through the other group's frame

* group a: samples in odd frames, joins sum in even ones
xalarge1in alarge1 alarge1feed reset_b reset vdd vss compensator_switch wn=20u wp=40u
xalarge1parity alarge1feed in parity parity_b vdd vss compensator_switch wn=20u wp=40u
xasmall1in asmall1 asmall1feed sense sense_b vdd vss compensator_switch wn=6u wp=12u
xasmall1parity asmall1feed in parity parity_b vdd vss compensator_switch wn=6u wp=12u
xalarge1vcm alarge1 vcm parity_b parity vdd vss compensator_switch wn=10u wp=10u
xasmall1vcm asmall1 vcm parity_b parity vdd vss compensator_switch wn=3u wp=3u
xalarge2vcm alarge2 vcm sample_odd sample_odd_b vdd vss compensator_switch wn=8u wp=8u
xasmall2vcm asmall2 vcm sample_odd sample_odd_b vdd vss compensator_switch wn=3u wp=3u
xaread alarge2 sum read_even read_even_b vdd vss compensator_switch wn=6u wp=6u
xamerge alarge2 bsmall1 merge_even merge_even_b vdd vss compensator_switch wn=4u wp=4u
* group b: samples in even frames, joins sum in odd ones
xblarge1in blarge1 blarge1feed reset_b reset vdd vss compensator_switch wn=20u wp=40u
xblarge1parity blarge1feed in parity_b parity vdd vss compensator_switch wn=20u wp=40u
xbsmall1in bsmall1 bsmall1feed sense sense_b vdd vss compensator_switch wn=6u wp=12u
xbsmall1parity bsmall1feed in parity_b parity vdd vss compensator_switch wn=6u wp=12u
xblarge1vcm blarge1 vcm parity parity_b vdd vss compensator_switch wn=10u wp=10u
xbsmall1vcm bsmall1 vcm parity parity_b vdd vss compensator_switch wn=3u wp=3u
xblarge2vcm blarge2 vcm sample_even sample_even_b vdd vss compensator_switch wn=8u wp=8u
xbsmall2vcm bsmall2 vcm sample_even sample_even_b vdd vss compensator_switch wn=3u wp=3u
xbread blarge2 sum read_odd read_odd_b vdd vss compensator_switch wn=6u wp=6u
xbmerge blarge2 asmall1 merge_odd merge_odd_b vdd vss compensator_switch wn=4u wp=4u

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
