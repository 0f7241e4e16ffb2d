Design notes
============

Each failure met while the blocks were designed and joined is kept here with its cause and its fix.
All figures are from the schematic. Those of the block sections come from the block decks run
while each cell was designed, which are not committed. Those of the whole-circuit section name the
deck and corner that made them.

Charge amplifier
----------------

* The output branches carried 16 uA instead of 140 uA. The tail-feed mirror ran 35% high, because
  the output resistance of the lv NMOS is poor (gm/gds of 25 to 35). A cascoded tail feed with equal
  finger widths fixed it.
* The OTA gain was only 35 to 50 dB, because the folding sinks sit at 0.15 V of vds with gm/gds of 11
  to 14. A small differential amplifier that holds the output fold node at the other one (gain
  boost) raised it to 61 to 74 dB. A first booster, a follower into a common-source stage, set the
  folding node too sensitively and was replaced.
* The first stability deck held the dc point through 1 Gohm, and about 0.2 nA of gate leakage pulled
  the output to 0.22 V. The deck now injects currents at the cell's ports and holds dc through an
  inductor. Its phase margin reads 0.2 to 1.3 degrees below an exact loop cut made on a scratch copy.
* A cascoded ib diode failed the operating point at ss, because the node had no path at start. A
  plain diode with mirrors 17% wider replaced it.
* The ca_stability operating point failed at ss and -20 C with reltol 1e-4. The deck sets 1e-3.

Compensator
-----------

* The OTA gain was 48 dB and Kd came out 19% low, from the NMOS pair's gds. Cascodes biased from a
  replica on the tail node gave about 65 dB.
* The reset state had 2.8 degrees of phase margin at ss, because the series switch on the large Miller
  capacitor is about 50 kohm at mid-rail there. A 40u/80u switch with a 1.2 kohm rppd nulling
  resistor fixed it.
* The output offset was 50 to 92 mV, from transmission gates with 2:1 p:n widths injecting onto held
  nodes and from the Miller switch's kick landing in Cg. Equal widths and a late Miller switch cut it
  to about 2 mV.
* At ss the history path settled too slowly (D term 9% short). Wider Ca, readout and merge switches
  fixed it.
* The held plates float at dc, so the operating point falls back to a transient one. rshunt = 1e10 in
  the whole-circuit decks gives them a path (15 ms on the smallest plate).

Bias, pulse-width generator and actuator
----------------------------------------

* Bias outputs floated to 0.87 to 0.99 V with en low, because both ends of each divider were
  switched. The dividers now return to vss.
* ib was 5% high at tt and 8% low at ss, from the vds difference between the copy and the diode. A
  stacked-diode cascode and a wider PMOS diode bring it within 2.5%.
* The ramp span was 0.457 V, from the mirrors' output resistance. Wide-swing cascodes fixed it; a
  first try with cascode gates on vcm left the reference cascode in triode at ff.
* The comparator crossed early at ff, because its input went below vss and turned the off auto-zero
  switch partly on. A capacitive divider on the input and direct-coupled later stages fixed it.
* The comparator was 50 ns late at ss with vcmd at vcm, from weak plate switches at mid-rail. The
  switches were widened.
* The actuator drew 4 uA from vdd with en low, because every req edge refilled the watchdog against
  its clear device. The edge pulse is now gated by en.

Control logic
-------------

* The settle state lasted 17 frames. Its counter compared against SETTLE_FRAMES instead of one less.
* cal_done rose at the swap frame, before the sensor was driven. It now rises with the run state.

Whole circuit
-------------

* The first whole-circuit frames cost about two minutes each at tt. ngspice's step ceiling was the
  1 ns step of the .tran line, and the pulse clock set a breakpoint at every half tick. The bench
  clock is now a 4.096 MHz sine, which sets no breakpoints (the logic sees its crossings through the
  input bridge), and the decks use KLU with reltol 2e-3. On the first 3 us after enable at tt
  (closedloop deck, devsim, one core) this, with vntol 1e-5 and abstol 1e-10 as well, took the run
  from 116 s and 5312 time points to 55 s and 3490 points. The looser vntol and abstol were later
  dropped (see the stops below).
* The reference pair's sense edge kicked sum from +0.18 V to -0.65 V in every frame (closedloop deck
  at tt, first frames after enable). The falling electrode of the actuator led the rising one by
  2 to 3 ns, and the late one floated and was dragged below ground. The actuator now has one level
  shifter for both electrodes, cross-coupled pre-driver chains and output switches with series rppd
  that set matched 20 ns edges. On a block deck with the reference pair's coupling, the common
  plate's excursion fell from -412 mV to -11/+7.5 mV at tt, and stays within 40 mV at ss and ff.
* vcmi settled far too slowly (0.19 V seven frames after enable at tt), because the idle plate that
  the select ties to it is about 310 pF and its divider was 41 kohm. It is now 20 kohm with 40 pF of
  cap_cmim decoupling and settles within 11 frames at tt and 12 at ss on a block deck; the vcm divider
  rose from 18 to 25 kohm to keep the bias cell within 150 uA at ff.
* Whole-circuit runs stopped with "Timestep too small ... cause unrecorded" in the middle of a frame
  at every corner (for example the calibration deck at tt at 39.45 us). Changing reltol, itl4, KLU
  or the step ceiling did not move the stop. Three causes were found in turn, each on the shortest
  deck that stopped:

  * The logic's input bridge on req saw req cross while the pwmgen comparator regenerated. req is
    asynchronous to the clock, so it now passes a kit flop (sg13g2_dfrbpq_1) clocked on the falling
    clock edge, and the logic reads the flop at the next rising edge. With the bridge taken off req,
    the calibration deck at tt ran past its former stop at 39.45 us (a 42 us run).
  * With bridge input delays of 1 ps or 100 ps a clock event could land on the step that detected
    it while the comparator regenerated (closed-loop deck at ss, stop at 2.87 us). The bridges now
    have 1 ns delays.
  * The trapezoidal rule rang point to point on small internal nodes of the standard cells and
    switches (about +/-2 mV alternating every step), until a clock edge stalled the step (calibration
    deck, mismatch seed 2, stop at 1.77 us). Gear stalled earlier on the ss closed-loop deck
    (1.28 us). The decks now use the trapezoidal rule with xmu 0.3, which ran both decks through.
  * With xmu 0.3 the runs still stopped where the regenerating flop of req or the comparator met
    a clock edge (closed-loop deck at tt, 10.32 us), as long as vntol was 1e-5 and abstol 1e-10. With
    ngspice's default vntol and abstol (reltol 2e-3 kept) the same deck ran past 16 us.
  * Open: with these settings the whole-circuit decks still stop before cal_done at every corner
    and on every mismatch seed (closed loop at tt at 27.3 us, calibration at tt at 18.2 us; the
    full list is in signoff/pending). Two hand runs with reltol 1e-3 in place of 2e-3 went past
    such stops: the ss calibration deck past 11.3 us to the 14 us end of the run, and the tt
    closed-loop deck past 27.3 us to the 34 us end. Whole calibration runs with reltol 1e-3 then
    stopped later but still stopped (tt at 28.9 us, ss at 27.4 us), so tolerances alone do not cure
    it. Every stop seen so far falls where a regenerating node (the pwmgen comparator or the req
    flop) switches at a logic event.
  * A 2 ns step ceiling was set on the way and kept, so that no step spans the comparator's
    regeneration.
* The noise deck first held the floating sum node through 1 Tohm, which gate leakage overcame: the
  charge amplifier's output sat at 2.5 mV and the electrode gain read 0.03 instead of about 11. It
  now uses 100 Mohm with noisy=0, whose corner lies far below the double sampler's pass band.
* The expanded netlist was checked once (noise deck at tt, show on two devices): the kit's
  subcircuit computes junction areas, for example as 71.4 um2, ad 68.4 um2, ps 394 um and pd 374 um
  on one charge-amplifier input device of 360 um in 36 fingers.

Frame cost and the CI budget
----------------------------

The cost of a whole-circuit frame was measured at tt with the closed-loop deck run by hand
(scripts/devsim.py, one ngspice thread a run). With the sine clock, KLU, reltol 2e-3, a 2 ns step
ceiling and the matched actuator, 43 us after enable (11 frames) took 283 s while three other such
runs shared the 8-core machine, or about 26 s a frame. Earlier settings gave 21 s a frame with a
10 ns ceiling, where the runs later stopped (see above). The plan's figure was 6 s a frame.

The locked rows ask for three closed-loop runs of 119 frames and thirteen calibration runs (three
corners and ten mismatch seeds) of 52.5 frames, about 1040 frames or 7.5 core-hours at 26 s a frame.
That is about 56 minutes of whole-circuit runs on 8 cores, with the longest single run (a closed
loop) near 52 minutes, and about 3.7 hours on 2 cores, which is beyond the 120 minutes that CI has.
The calibration readout was shortened from 24 and 24 frames to 12 and 10 frames before this count.
The CI run at the end (.ci/run on a clean clone, 8 cores) took 1377 s, short only because every
whole-circuit run stopped early.
The next levers are the compensator's own phase logic (about 170 of its 240 transistors make phases
that silpend_ctrl could make) and the number of standard-cell buffers.
