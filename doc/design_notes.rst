Design notes
============

Each failure met while the blocks were designed and joined is kept here with its cause and its fix.
Figures name the deck and corner that made them; all are from the schematic.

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

WHOLE_CIRCUIT_NOTES
