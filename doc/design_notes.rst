Design notes
============

Each failure met while the blocks were designed and joined is kept here with its cause and its fix.
All figures are from the schematic. A figure names the committed deck or make target that made it.
Where the deck that showed a failure was not kept, the failure and its fix are described without
figures.

Charge amplifier
----------------

* The output branches carried far less than their design current. The tail-feed mirror ran high,
  because the output resistance of the lv NMOS is poor. A cascoded tail feed with equal finger
  widths fixed it.
* The OTA gain was too low, because the folding sinks sit at about 0.15 V of vds. A small
  differential amplifier that holds the output fold node at the other one (gain boost) raised it. A
  first booster, a follower into a common-source stage, set the folding node too sensitively and was
  replaced.
* The first stability deck held the dc point through 1 Gohm, and gate leakage pulled the output
  away from its sense level. benches/ca_stability.sp now injects currents at the cell's ports and
  holds dc through an inductor.
* A cascoded ib diode failed the operating point at ss, because the node had no path at start. A
  plain diode with wider mirrors replaced it.
* The ca_stability operating point failed at ss and -20 C with reltol 1e-4. The deck sets 1e-3.
* The cell made its own non-overlapping reset and sense phases from one input. silpend_ctrl now
  makes them (short, sense and plate, with complements), and one kit delay cell in the cell closes
  the sense switch after the short has opened, so that Cf never sees both.

Compensator
-----------

* The OTA gain was too low and Kd came out short, from the NMOS pair's gds. Cascodes biased from a
  replica on the tail node fixed it.
* The reset state had almost no phase margin at ss, because the series switch on the large Miller
  capacitor is weak at mid-rail there. A wide switch with a rppd nulling resistor fixed it.
* The output offset was tens of millivolts, from transmission gates with 2:1 p:n widths injecting
  onto held nodes and from the Miller switch's kick landing in Cg. Equal widths and a late Miller
  switch fixed it.
* The held plates float at dc, so the operating point falls back to a transient one. rshunt = 1e10 in
  the whole-circuit decks gives them a path.
* 170 of the cell's 240 transistors made its phases. They now come from silpend_ctrl as ten phases
  with complements, and the cell has 74 transistors and no gates. On the way:

  * A parity switch in series with a timed switch left a node that let a held plate move on the
    parity edge. Each history group now has its own bottom-plate sample phase.
  * Read and merge paths made of series switch pairs set the D-on offset apart from the D-off one,
    because the join switch injected into a freshly sampled plate. Each group now has its own read
    and merge phases, so every held plate sees single switches.
  * The kick-back cancel capacitor moved no net charge: shorting a charged capacitor onto the input
    cannot cancel the D capacitor's draw. It was removed with its four switches.
  * Floating the D capacitor's bottom plate from tick 5.5 to 6.0 took it off the summing node and
    moved the output at zero input. hold now falls on the same edge as the read phases.
  * The settled D-on dc gain came out 0.90. The D capacitor was trimmed to give 0.80
    (benches/compensator_block.sp, kp_settled, tt).

* With the D branch on, the output was not settled at tick 7.5. The D capacitor's bottom plate
  joined the input at tick 6 and drew about Cd e from the charge amplifier, whose recovery was not
  complete 1.5 ticks later: benches/compensator_block.sp (input through 10 kohm) gave a settling
  error of 11.6% of the step at tt and 14.2% at ss, and a dc gain at 7.5 of 0.65 at tt and -0.31 at
  ss, where 0.80 is intended. The join now comes at tick 4.5, half a tick after sense, so that the
  charge amplifier restores the draw together with its own sense step. A join at 4.0 settles as
  well but rails out for a moment (0.03 V at tt), because the input is still recovering from the
  reset release at 3.5. Runs of the block deck by hand (scripts/devsim.py), join at half ticks 8 to
  12, gave a settling error at tt of 2.9, 2.9, 3.7, 5.8 and 11.6% of the step, and at ss of 4.3,
  4.4, 5.8, 8.9 and 14.2%.
* Most of the -0.31 at ss was not settling but a kick of the first frame with D on after frames
  with it off: at ss, with e held at zero, that frame's output sits 15.6 mV above the following ones,
  which agree within 0.1 mV (scratch copy of the block deck with e at zero for nine frames with D on;
  at tt the frames agree within 0.9 mV). The deck now has two frames with D on before the step, takes
  its gains from the second, and prints the kick as d_on_kick_mv. With the join at 4.5 (block deck by
  hand): Kp at 7.5 0.78 tt, 0.97 ss, 1.05 ff against 0.79, 0.78 and 0.80 settled; Kd 16.0, 15.9, 16.0;
  settling error 3.0, 4.2 and 4.8% of the step; d_on_kick_mv -0.03, 16.4 and 2.5. Kp at 7.5 is the
  small sum of three large terms (24.8, -32.1, 8.0), so 1% on the first term moves it by 0.25. The
  kick lands once after each swap, release or search, in the first frame that the D branch is on; its
  cause was not found.
* The closed-loop deck at tt with the join at 4.5 (16a3db6, trapezoidal rule, drawn cells,
  scripts/devsim.py by hand) read 48.93% FS on the mean of the last 40 frames, with a per-frame spread
  of 10.15% FS (2.60% FS rms), 2.46 mW, valid high and the mass at -23.6 nm. The means of its even
  and odd frames were 48.3 and 49.6% FS, against 46.9 and 50.6% FS in the CI run of 3c713c4 (join at
  6.0), each with 2.4 to 2.6% FS rms. With e held at zero the block deck's output agrees within 0.9 mV
  from frame to frame at tt, so the spread does not come from the compensator alone; the loop's high
  gain at half the frame rate (Kp + 4 Kd, about 65) on the mass's motion within each frame is the
  next suspect, not checked.
* The history capacitors return signal charge through vcm. With the bias cell's 25 kohm vcm the
  block deck's D-on gain collapses, so the deck uses 1 kohm (parameter rvcm). In the whole circuit
  vcm sat 25.8 mV above its frame-16 value at the instant cal_bypass rose (calibration run at tt by
  hand, vcm_frame16_error_mv), and the closed-loop reading at tt jumped by tens of % FS from frame
  to frame (CI run, below). The bias cell now holds vcm with 40 pF of cap_cmim to vss, which takes
  the plates' charge and gives it back with a time constant of 1 us (25 kohm and 40 pF, computed).
  The closed-loop deck at tt by hand with it (scripts/devsim.py, 100 run frames) read 48.89% FS on
  the mean of the last 40 frames, held the mass at -25.4 nm from frame 20 to frame 100 with valid
  high from frame 17 to the end, and drew 2.47 mW; without it the CI run's mass drifted from -16 to
  -62 nm and its readings spread over 128% FS. The per-frame reading still alternates from frame to
  frame, between 43.0 and 55.7% FS over the last 40 frames (a spread of 12.7% FS), which the D
  branch's settling error is the first suspect for.

Bias, pulse-width generator and actuator
----------------------------------------

* Bias outputs floated with en low, because both ends of each divider were switched. The dividers
  now return to vss.
* ib was off at tt and ss, from the vds difference between the copy and the diode. A stacked-diode
  cascode and a wider PMOS diode fixed it.
* The ramp span followed the mirrors' output resistance. Wide-swing cascodes fixed it; a first try
  with cascode gates on vcm left the reference cascode in triode at ff.
* The comparator crossed early at ff, because its input went below vss and turned the off auto-zero
  switch partly on. A capacitive divider on the input and direct-coupled later stages fixed it.
* The comparator was late at ss with vcmd at vcm, from weak plate switches at mid-rail. The switches
  were widened.
* pwmgen made its zero, track and ramp order with custom inverter chains and NOR gates. It now takes
  its sample phase at tick 7.5 from silpend_ctrl, and two kit delay cells set the order inside that
  half tick (benches/pwmgen_block.sp: the plate meets the ramp 0.70 ns after 7.5 at tt). On the way:

  * vcm dipped 95 mV at tick 8, because outside force the charge cascode cut off with its drain near
    vdd and closing the charge switch kicked vcm. A PMOS now sends the charge current to vss outside
    force.
  * The ramp centre sat 4.8 mV high at ss, because the reset switch in series with vcm's 25 kohm left
    the ramp unsettled at tick 4. The switch was widened (3.1 mV at ss, pwmgen_block.sp).
  * Driving the plate-to-ramp switch from force alone would have ended req at tick 8, while the
    comparator still sits at its auto-zero point. The delayed copy of the sample phase connects the
    plate, and series devices on clear open the ramp path first at tick 16.

* The actuator stepped one electrode alone between 0 V and vact when it was enabled or disabled,
  about 0.5 nC onto the mass and summing node. Its pull-ups now sit on a rail fed by a PMOS header
  with a gate capacitor, so the rail ramps over about 4 us and ends fully on; bleed devices ramp the
  electrode down when en falls (benches/actuator_block.sp: enable ramp 3.48 us, disable ramp
  4.51 us at tt). On the way:

  * A source-follower ramp lost about 1 V at the top. The PMOS header replaced it.
  * At low rail levels the pull-up lagged the rail and lost that lag at each swap. A small NMOS
    beside each pull-up lets the electrode follow the rail from 0 V.
  * Before the ramp started, the gate capacitor dragged the floating rail below ground. A load that
    is on only while the header is still off holds the rail at 0 V.
  * At ss the first frame after the two ramp frames was still mid-ramp. A 1.5 pF step capacitor at
    enable and more ramp current fixed it (edge 25.7 ns, skew 0.75 ns, actuator_block.sp at ss).

* The idle actuator toggled its level shifter and pre-driver chains at every req edge. req is now
  gated by en in kit cells, and the watchdog reuses the pre-driver nodes instead of a chain of slow
  inverters (actuator_block.sp: no transitions in idle frames).
* The hold decks' free sensor found an operating point at the gap, and ngspice stopped. They set
  the displacement's node and clamp the mass for the first microsecond.

Drawn core
----------

The charge amplifier and the trim DAC are drawn by layout/chargeamp.py and layout/trimdac.py
(KLayout's Python with the kit's PCells and its standard-cell GDS, straight wires only). `make core`
runs signoff/chargeamp.toml and signoff/trimdac.toml: DRC with the kit's deck, LVS, capacitance
extraction by Magic, and each cell's row on the extracted netlist at the three locked corners.
Both ended in SIGNOFF PASS when the cells were drawn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Row
     - Schematic
     - Extracted
   * - chargeamp
     - 198.8 x 204.3 um
     - OTA phase margin with its switched load, every corner at -20 and 85 C
     - 83.34 to 92.40 deg
     - 83.06 to 92.21 deg
   * - trimdac
     - 115.6 x 85.8 um
     - trim step at 3.0 V actuation, tt, ss and ff
     - 0.0460, 0.0454, 0.0456% FS
     - 0.0466, 0.0460, 0.0464% FS

The schematic column comes from the block decks by hand before each cell was drawn, with the
estimated wire loads that the drawn cells no longer carry; the extracted column from signoff run of
each cell's configuration on Magic's netlist.

The charge amplifier's input pair and its cascodes and mirror loads are interdigitated ABBA with a
dummy at each end, the folding sinks are two palindromic rows, and the PMOS cascodes are split over
two rows in a two-dimensional common centroid. Cf's two halves sit inside a ring of grounded dummy
MIM strips. sum is the input row's gate rails, one metal3 link and a top-metal tab into Cf; it
crosses no clock or plate wire, and its extracted coupling is 0.06 fF to the short phase and 10.8 fF
to Cf's bottom plate. Not done: the gain-boost pair is two adjacent single fingers without
dummies, the bias mirrors sit in their own row, the dummy ring of Cf is open for 16 um where sum
enters, and the sense phases cross the other metal3 tracks in the left channel.

The trim DAC's bits are 46 fF unit capacitors (bit k has 2^k, the offset plate 32) on a 13 by 11
grid at 7.8 um, with bit 0 at the centre and every other unit mirrored through it, inside 48 grounded
dummies. sum runs on TopMetal1 over grounded Metal5 lines, with Metal4 under every gap, and each
unit couples 0.773 to 0.786 fF of wiring to sum for every bit. The unit-cell change moved the
schematic step by less than 1% (benches/trim.sp by hand at tt, 3.0 V: 0.045975 to 0.045952% FS).

Failures met while drawing:

* The PCell's MIM top plate stops short of a strip's ends, so the dummy strips did not join and LVS
  saw three capacitors for one. Every plate is drawn as a plain rectangle 0.02 um beyond the MIM.
* pSD gaps of 0.14 um between PMOS units (rule 0.31 um): one pSD rectangle spans each gap.
* Off-grid vias and contacts (cont and Via1 to Via3 off the 5 nm grid): every shape is snapped to it.
* Top-metal slivers where bridges met the PCell plates a few nm apart: one rectangle covers both
  halves of Cf.
* The via on a delay cell's output touched its neighbour and then sat on a 0.19 um neck: it moved
  to the 0.255 um part of the bar.
* Latch-up spacing (LU.a) once the loads became single-finger units: the tap strips and the n-well
  reach under the next row of the same kind.
* The first trim array coupled sum unevenly to the bits (1.32 fF a unit for bit 0, 0.61 for bit 5),
  from a TopMetal1 spine crossing some plate edges more than others and plate tracks under the gaps.
  Each unit now crosses its own plate edge on all four sides, and the tracks moved to Metal3 under
  grounded Metal4.

Magic's netlist of the charge amplifier has 442 transistors where the schematic has 53, because each
device is drawn as units and dummies. The whole-circuit benches would evaluate every one of them,
so scripts/merge_parallel.py joins units with the same nets, length and unit width into one fingered
device (the sums of width, fingers and junction areas) and keeps every capacitor. signoff/silpend.toml
takes these merged netlists for both drawn cells (key extracted). signoff/chargeamp.toml run once
with the merged netlist in place of Magic's ended in SIGNOFF PASS: LVS matched, and the worst phase
margin was 83.26 deg against 83.06 deg on Magic's netlist (ss, -20 C).

Control logic
-------------

* The settle state lasted 17 frames. Its counter compared against SETTLE_FRAMES instead of one less.
* cal_done rose at the swap frame, before the sensor was driven. It now rises with the run state.
* The search decided on req at tick 11.5, because a falling-edge flop took req and the logic read it
  at 12.0. req now passes a hysteresis bridge and two flops in silpend_ctrl: the first takes it at
  12.0, the second a tick later. The full-width flags are taken at 8.5 and 15.5, because req is high
  at tick 8 in every frame.
* The trim followed cal_bypass through its synchroniser at any clock edge, so it could change while
  the trim plates were stepped. It now moves only at frame ends.
* Release restarted every 35 frames while the mass rang after an overload, because leaving release
  kept the arming. Leaving release now clears it, as the swap does.
* Every enable or disable of an actuator is followed by two ramp frames, in which the charge
  amplifier and the compensator stay in reset and the trim plates stay still, and two more frames
  with the D branch off, until its history holds real samples again.
* The start-up deck's ammeter currents rang point to point with the plain trapezoidal rule. The deck
  sets xmu 0.3 like the whole-circuit decks.

Whole circuit
-------------

* The first whole-circuit frames cost about two minutes each at tt, with a pulse clock that set a
  breakpoint at every half tick and a 1 ns step ceiling. The bench clock is a 4.096 MHz sine through
  50 ohm, and the decks use KLU and reltol 2e-3.
* The reference pair's sense edge kicked sum by several hundred millivolts in every frame, because
  the actuator's falling electrode led the rising one and the late one was dragged below ground. The
  actuator has one level shifter for both electrodes, cross-coupled pre-driver chains and output
  switches with series rppd that set matched edges.
* vcmi settled too slowly, because the idle plate that the select ties to it is about 310 pF. Its
  divider is 20 kohm with 40 pF of cap_cmim decoupling (benches/startup.sp: vcmi within 1% of its
  final value 28.5 us after en at tt, 31.6 us at ss and -20 C, 25.6 us at ff and 85 C).
* The noise deck first held the floating sum node through 1 Tohm, which gate leakage overcame, and
  then through 100 Mohm with noisy=0, which put vx at vcmi (see "Crossed corners"). It now holds vx
  near vcmr through a level-shifted inductor, which is noiseless and open in the pass band.
* The expanded netlist was checked once (noise deck at tt, show on one charge-amplifier input device
  of 360 um in 36 fingers): the kit's subcircuit computes junction areas and perimeters.

The simulator stop
~~~~~~~~~~~~~~~~~~

The whole-circuit decks stopped with "Timestep too small ... cause unrecorded" in the first frames
after enable, at every corner. Bridge delays, a falling-edge flop on req, damping of the trapezoidal
rule (xmu 0.3) and ngspice's default vntol and abstol each moved the stops, but none removed them.
The cause is ngspice's charge tolerance: with chgtol at its default of 1e-14 C the step control
ignores the charge of a gate node, a 10 ns step can leave a gate at mid-rail, and the next Newton
iteration diverges into NaN, which every smaller retry inherits. The decks now set chgtol 1e-17 with
a 10 ns step ceiling.

Runs with these settings that ran through, all at tt on the calibration deck: the first landing's
netlist to 20.5 us, and the changed netlist in each of the steps below to 17 us (timing windows).
A run with the first landing's compensator, pwmgen and actuator stopped at 27.5 us, on that
actuator's enable node. The runs of the whole decks to their ends are listed in the sections that
follow. A run that ends is one trajectory; only every
deck ending at every corner and seed shows the cure.

The stop at ss
~~~~~~~~~~~~~~

At ss the calibration deck stopped at 8.418 us, in the first frames of the settle state, and it
stopped there again on every rerun, which made it a fast reproducer (about 2.5 minutes). A
Verilog-A probe that prints node voltages at every Newton iteration (tool notes, "Whole-circuit
runs"; the probe and its deck were scratch files, not kept) showed the mechanism: the comparator's ramp crossing drove stage3 down 0.14 V in the last
1.3 ns step, and the next step of 2.15 ns had to carry the whole chain at once (cross, pwmgen's end
gate and req latch, req, the reference actuator's req gate and its hv level shifter). Within ten
iterations the inner node of the end gate's NMOS stack went to -4.5 V and req to -4.5 V, and the
smaller retries inherited those iterates. The PSP models carry no Newton
limiting, so nothing clips such a step.

* In pwmgen's end gate and req latch the late input (cross, endb) now sits next to the output, so
  the inner node of each stack stays on a rail when the crossing arrives, which is also the usual
  order for speed; cross, endb and req_b got their wire loads (2 fF each). pwmgen_block.sp after the
  change: delay 8.55 ns at tt and 15.48 ns at ss, span 0.396 and 0.358 V. With it the stack nodes
  stayed near their rails, the divergence moved on to the reference actuator's level shifter (26 V
  on one iterate), and the calibration deck at ss still stopped at 8.418 us; the closed-loop deck at
  ss stopped at 43.2 us (both scripts/devsim.py by hand, schematic cells).
* Single changes on the reproducer with the old pwmgen, run to 20 us (scratch copies of the
  calibration deck's expanded netlist, not kept): wire loads alone, the stack
  order alone, and Gear's second-order method in place of the damped trapezoidal rule each ran past
  the stop. Each of these is one trajectory.
* With the new pwmgen and Gear's method (schematic cells, scripts/devsim.py by hand), the
  calibration deck ran to its end at ss for the first time: cal_time 117.73 us, code 21, and the
  readouts not settled (trimmed windows -1.24 and -0.29% FS, 2.15% FS rms over the last 20 frames;
  untrimmed mean +3.08% FS). vcm was 17.1 mV from its final value at frame 16. The closed-loop deck at
  ss with Gear ran to its end as well: 48.07% FS on the mean of the last 40 frames (row balance: 45
  to 52% FS), a per-frame spread of 8.9% FS, 2.00 mW, valid high and the mass at -10.4 nm at the
  end, and sum and the mass down to -0.32 and -0.34 V. Gear costs about a third more time at tt (the
  closed-loop deck at tt reached 324 us in the time the trapezoidal run needed for 439 us), which
  CI's time cannot carry, so the decks kept the damped trapezoidal rule and ss stayed open.
* The closed-loop deck at ss on 16a3db6 (drawn cells, trapezoidal rule, by hand) stopped at 13.05 us,
  as in CI; with the watchdog change below it stopped at 55.0 us, and with 3 fF of wire on the
  actuator's gated req and its complement at 161.2 us. A deck of pwmgen driving both actuators for
  40 frames with a slowly swept command (scratch, not kept) stopped at random crossings, about one in
  30 to 120, and moved its stop with every change to the req chain, so single runs cannot rank such
  changes. A closed-loop run has 120 crossings. The calibration deck at ss no longer stops at 8.418
  us on the drawn cells, with or without those changes (four runs to 25 us).
* With Gear's method in the closed-loop and calibration decks (CI run of .ci/run on a clean clone
  of 4fca2fd, with three runs by hand beside it), none of the three closed-loop runs stopped, but
  all three reached the bench's 120-minute limit before their end (ss at about 380 us and ff at
  about 430 us of 470 us, from the log's last time stamps), so balance and power gave no value and
  the spec check failed. The decks went back to the damped trapezoidal rule, whose closed-loop run
  at tt took about 100 minutes in CI.
* The calibration deck at tt with Gear's method on 69ca64d (by hand, with the CI run beside it):
  cal_done 117.72 us after en, code 21, vcm 13.6 mV from its final value at frame 16, the trimmed
  readout's last two windows +0.20 and -0.39% FS (not settled; mean of the last 20 frames +2.09% FS,
  3.55% FS rms), untrimmed mean +0.81% FS (1.77% FS rms). The same at ss: cal_done 117.73 us, code
  21, vcm 17.4 mV from its final value at frame 16, trimmed windows -0.06 and -0.16% FS (not settled;
  last 20 frames -0.59% FS, 2.19% FS rms), untrimmed mean +2.16% FS (2.73% FS rms).
* The CI run of e1d1f1b (trapezoidal rule again), started at the end of this work, stopped the
  closed-loop deck at ss at 8.416 us.

The closed-loop deck at tt with the new pwmgen and the drawn cells' merged extracted netlists
(scripts/devsim.py by hand, 96 minutes with four other runs on the machine) read 48.73% FS on the
mean of the last 40 frames with a per-frame spread of 10.8% FS, drew 2.47 mW, ended with the mass at
-25.5 nm and valid high, and sum and the mass went down to -0.24 and -0.26 V.

Gates and phases
~~~~~~~~~~~~~~~~

With chgtol at 1e-17 every gate transition in the analog netlist must be resolved, so the frame's
cost follows the gate transitions. Phases, non-overlap and delays moved into silpend_ctrl, which makes
every phase on a half-tick grid from both clock edges; each phase reaches its switches through one
kit buffer (two where a transmission gate needs both polarities).

The table counts mid-rail crossings with the crossings tool of the tool notes on a rawfile of one
frame in the settle state, and time points and seconds a frame between 13.0 and 16.9 us of the
calibration deck at tt, one ngspice thread, with three to five other runs sharing the 8-core machine
(scripts/devsim.py with a stop and two rusage reports; the timing target is make timed).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Netlist
     - crossings a frame
     - time points a frame
     - iterations a point
     - seconds a frame
   * - First landing (whole run to 20.5 us, start-up included)
     - 961
     - 5,700
     - 3.3
     - 160
   * - Charge amplifier, trim and select phases from the logic, clock and req through kit buffers
     - 841
     - 4,812
     - 3.3
     - 126
   * - and pwmgen from one phase at 7.5, no kit buffer on the clock pin
     -
     - 3,217
     - 3.1
     - 76
   * - and the ramped, quiet actuator
     -
     - 3,081
     - 3.0
     - 73
   * - and the compensator without gates, complements from kit inverters, 1 ns bridge edges
     - 439
     - 2,517
     - 2.9
     - 41

* The kit buffer on the clock pin, which the architecture places between the pin and the logic's
  bridge, cost about 40 time points at each of the 32 clock edges of a frame; small decks of the
  clock, the buffer and a bridge, which were not kept, showed that the buffer's transition and not
  the bridge set the cost once chgtol is 1e-17. The bridge now reads the clock pin itself, with a 20 fF pin load, and the pwm pin's buffer
  serves as the logic's buffered copy of req. In the whole circuit this took idle half ticks from
  about 50 time points to 12, the floor that the 10 ns ceiling sets.
* In the changed netlist the idle half ticks cost 12 points each, the eight half ticks at which
  phases move cost 90 to 300 points each, with steps of 5 to 10 ps while the bridge edges, buffers
  and switches move, and the comparator crossing with the actuator's swap costs about 310.
* With 46 logic outputs the phases came out wrong: ngspice's verilator shim copied bits 0 to 13 of
  the output vector into bits 32 to 45, so the bias enable, the charge amplifier's phases and the
  trim plates followed compensator phases (a deck of the logic alone with 46 dac bridges showed it).
  The logic now has 31 outputs, and each complement comes from a kit inverter on its phase buffer.
  Every whole-circuit run made with the 46-bit logic was discarded.
* On that netlist trtol 14 and itl4 40 did not change the time points, a 1 ns bridge edge took 8%
  off, and reltol 3e-3 and 5e-3 took 12% and 28% off.

Frame cost and the CI budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The frame costs about 42 s on one core at tt in the settle state (2,517 time points, 2.9 iterations
a point, 5.6 ms an iteration; calibration deck, 13.0 to 16.9 us, devsim with two rusage reports,
five other runs sharing the 8-core machine), and 54.4 s in the run state (make timed: 10 frames of
the closed-loop deck after the ramp frames, 2,638 time points of which 604 rejected, 2.93 iterations
a point, 86% of the time in device loading, load average 1.1 to 2.1 on the 8-core machine). The plan's budget is 12 s, so R2 is not met. The time
goes to the eight half ticks at which phases move (about 1,350 points), the comparator crossing with
the actuator's swap (about 310), the floor of 12 points in each idle half tick that the 10 ns
ceiling sets (about 290), and rejected points (about 550). The levers left are fewer half ticks with
events (the compensator's sample and merge edges at 0.5 and 3.0 could join others with kit delay
cells inside the cell) and fewer devices a Newton iteration (the phase buffers and inverters are
about a third of the netlist's transistors). A looser reltol was tried: 5e-3 took 28% of the points
off, but the closed-loop deck then stopped with "timestep too small" at 4.47 us, so the decks keep
2e-3.

With vcm decoupled, make timed's run by hand gave 2,560 time points a frame, 578 of them rejected,
and 2.93 iterations a point, about as before; its 66.7 s a frame came with a load of 11 on the 8
cores (the CI run beside it), so that time is not comparable. The closed-loop deck at tt by hand
took 75 minutes for its 120 frames (37.7 s a frame on average over the settle and run states), with
two to four other runs on the machine.

With Gear's method (69ca64d, make timed's script by hand at tt with Gear in the deck, load average
3.2 to 6.0 on the 8 cores with the CI run beside it) a run-state frame took 65.4 s: 3,777 time points of which 939
rejected, and 2.81 iterations a point, against 2,638, 604 and 2.93 with the damped trapezoidal rule.

At 42 to 54 s a frame the closed-loop deck (120 frames) takes about 85 to 110 minutes and the
calibration deck (84.5 frames) about 60 to 75 minutes on one core; the CI run's closed loop at tt
took about 100 minutes. The lock asks for three closed-loop runs and thirteen
calibration runs, about 1,460 frames or 17 core-hours: about 130 minutes on 8 cores and 8.5 hours on
2, beyond CI's 120 minutes on either. signoff/silpend.toml therefore limits each closed-loop run to
105 minutes and each calibration run to a few minutes, which signoff's patience of 3 triples, so
that CI ends within its time; the calibration rows stay in signoff/pending until the frame is
cheaper. The CI run at the end (.ci/run on a clean clone, 8 cores, calibration limit 20 minutes, so
60 minutes a run) took about 102 minutes, 6,027 s of them in the spec check, bounded by the
closed-loop run at tt. The limit was then 10 minutes (30 a run). With the drawn cells it is 5
minutes (15 a run), so that the thirteen calibration runs, which cannot end in CI anyway, leave the
cores to the closed-loop runs sooner, and the closed-loop limit is 120 minutes, because that run at
tt took about 100 minutes of the former 105.

Calibration at tt by hand
~~~~~~~~~~~~~~~~~~~~~~~~~

The calibration deck ran to its end at tt once before the vcm decoupling, by hand
(scripts/devsim.py, reltol 2e-3, 36 and 37 readout frames, 409 us in 4,785 s on one core with up to
eight other runs on the machine, 2,563 time points and 2.9 iterations a point a frame). cal_done
rose 117.7 us after en (limit 200 us), and the search ended at code 24. After the swap the first
D-on frame read full width, and the loop took about 15 frames to settle. From then on the per-frame
reading moved by 1.3% FS rms from frame to frame at zero input (2.1% FS without trim), so two
windows of 6 or 8 frames did not agree within 0.02% FS and the post reported the readout as not
settled. The means of the last 20 frames were +0.09% FS with trim and -0.25% FS without.

With the decoupling the same deck (28 and 25 readout frames) first ran with the sensor free from the
start: gmin stepping left the mass at the end of its gap (xo -10 um), vcmi, which holds the idle
mass, fell to -0.35 V, and the search ended at code 7 with both readouts at full width. The deck now
holds the mass at rest until half a microsecond before en, as the actuator decks do. Run again by
hand (409 us in 65 minutes, with the CI run and up to three other runs sharing the 8-core machine):
cal_done 117.7 us after en, code 21, vcmi within 0.01 mV of its final value at frame 16 and vcm
within 13.3 mV. After the swap the trimmed readout took about 16 frames to settle and then moved by
2.5% FS rms over its last 12 frames; its last two 6-frame windows read +0.47 and -0.43% FS (their
mean +0.02% FS), and the untrimmed ones +0.80 and +0.22% FS. So the readout is still not settled by
the 0.02% rule: the frame-to-frame spread, whose likely source is the compensator's D branch (not
settled at tick 7.5), is larger than the rule allows for windows of 6 frames.

Polarity at tt
~~~~~~~~~~~~~~

make polarity (closed-loop deck at zero input, mass released 20 nm off centre, 49 frames) ran to its
end before the vcm decoupling: the displacement was 20.0 nm at release, 14.8 nm 10 frames later,
9.7 nm after 20 and 5.5 nm after 30. With the decoupling (same deck by hand, scripts/devsim.py) it
was 19.7 nm 3 frames after release, 10.94 nm after 10 frames, 3.01 nm after 20, and it crossed zero
at frame 24 and stood at -2.7 nm at frame 30, the end of the run. The loop's sign is right. The run's
own criterion, half the release within 10 frames, is missed by 0.9 nm: in the first two frames the
front end is held in reset and in the next two the D branch is off, so the loop acts from frame 4.

State changes
~~~~~~~~~~~~~

Across an actuator's enable the mass and sum still leave the core rails. In the polarity run above,
2.9 us after cal_done, the mass went down to -0.26 V and sum to -0.24 V for about 10 ns, and 2 us
later to -0.09 and -0.08 V; the closed-loop deck at tt shows the same two events (sum_min_v,
mass_min_v). A rerun of the polarity deck to 82 us that saved the electrode and control nodes (a
scratch control block, not committed) shows the cause: while the sensor actuator's rail is still
ramping (e1 at 1.97 V), a fall of req drops e1 through its NMOS in about 10 ns, while e2 rises only
as fast as the ramping header can feed it and first dips to -0.25 V through the mass. The uneven
swap moves the mass by about 0.55 V in 3 ns, faster than the charge amplifier's OTA can hold sum in
its reset. No other excursion below -0.05 V appears after cal_done in either run. A repair keeps the
two edges equal during the ramp, for example by holding req still until the rail is up, at the cost
of one-sided force for those frames, or by a rail that stays stiff at each swap; none is built yet.

Release at tt
~~~~~~~~~~~~~

make release's deck at tt by hand (scripts/devsim.py, half full scale until frame 31.9 after
cal_done, then -1.2 FS, 110 frames in all): valid rose 17 frames after cal_done and fell 20.1 us
after the step, once the readings had gone to full width, and valid did not rise again, as the input
is beyond full scale. Release ran from about frame 39 to frame 71 (each end shows the two held
frames that follow an actuator change); with the sensor actuator off the mass moved away and the
reading stood near -21% FS from frame 47. After release the readings were at full width to the end,
with the mass 1.0 um off centre (no pull-in; the stops are at 8 um). sum and the mass stayed below
vdd (highest 0.63 and 0.60 V), but went to -0.23 and -0.24 V once more at frame 71.7, at the
actuator's enable after release, with the cause above.

Crossed corners
~~~~~~~~~~~~~~~

`make crossed` (scripts/crossed.py) runs each block's shortest deck once at four crossings that
the specification's ranges allow and the locked corners do not visit. The table below comes from
that script on the schematic cells of commit c41bbf1 (before the cells were drawn), 40 runs in
17.6 minutes with two at a time, plus the same decks at ss and ff for comparison. The compensator
rows with the join at 4.5 come from the same script on the changed block deck (4 runs in 7.3
minutes) and scripts/devsim.py by hand at ss and ff. The actuator_stop row after the watchdog
change comes from scripts/crossed.py at the four crossings and scripts/devsim.py by hand at ss and
ff, on the cell of 4fca2fd. Where a deck never
uses vact, its ss_cold_highvact figures are the ss figures.

.. list-table::
   :header-rows: 1

   * - Deck and figure
     - Limit
     - ss, 1.08 V, -20 C, vact 3.6, wcs
     - ff, 1.08 V, 85 C, vact 3.0, bcs
     - ss, 1.08 V, -20 C, vact 3.0, bcs
     - ff, 1.32 V, 85 C, vact 3.6, wcs
     - ss
     - ff
   * - trim step_pct (at 3.0 V)
     - at most 0.8% FS
     - 0.0457
     - 0.0371
     - 0.0371
     - 0.0559
     - 0.0457
     - 0.0453
   * - ca_stability pm_deg
     - at least 55 deg
     - 83.3
     - 93.0
     - 84.4
     - 91.5
     - 83.3
     - 91.6
   * - comp_stability pm_deg
     - at least 55 deg
     - 79.7
     - 65.7
     - 75.8
     - 67.6
     - 79.7
     - 63.6
   * - compensator_block kp at the 7.5 sample, settled (join at 6.0)
     - about 0.8
     - -0.314, 0.797
     - 0.621, 0.800
     - 0.671, 0.801
     - 0.569, 0.796
     - -0.314, 0.797
     - 0.653, 0.800
   * - compensator_block settle_error_pct (join at 6.0)
     - settled by tick 8
     - 14.2
     - 10.3
     - 11.4
     - 15.3
     - 14.2
     - 11.5
   * - compensator_block kp at the 7.5 sample, settled (join at 4.5, second frame with D on)
     - about 0.8
     - 0.970, 0.785
     - 0.782, 0.786
     - 0.837, 0.788
     - 0.765, 0.793
     - 0.970, 0.785
     - 1.048, 0.797
   * - compensator_block settle_error_pct (join at 4.5)
     - settled by tick 8
     - 4.2
     - 3.2
     - 3.5
     - 3.3
     - 4.2
     - 4.8
   * - compensator_block d_on_kick_mv (join at 4.5)
     -
     - 16.4
     - -0.07
     - 3.8
     - -0.03
     - 16.4
     - 2.5
   * - pwmgen_block span_v, delay_ns
     - about 0.4 V, at most 20 ns
     - 0.358, 16.8
     - 0.442, 15.3
     - 0.436, 11.7
     - 0.367, 11.1
     - 0.358, 16.8
     - 0.446, 16.2
   * - actuator_block edge_ns, skew_ns
     - at most 30 ns, 2 ns
     - 25.2, 0.33
     - 21.2, 0.12
     - 21.4, 0.75
     - 24.7, 0.50
     - 25.2, 0.48
     - 20.8, 0.32
   * - startup settle_us
     - at most 62.5 us
     - 31.6
     - 25.7
     - stopped
     - 32.1
     - 31.6
     - 25.6
   * - noise dr_db
     - at least 86 dB
     - 121.4
     - 108.5
     - 113.4
     - 112.7
     - 113.3
     - 112.3
   * - actuator_stop e_max_v, 10 us after the last sense edge
     - 0 V
     - 5.9e-6
     - 1.4e-6
     - 8.1e-8
     - 0.324
     - 4.2e-7
     - 1.9e-6
   * - the same after the watchdog change
     - 0 V
     - 2.5e-7
     - 9.4e-8
     - 9.0e-8
     - 2.6e-7
     - 1.6e-7
     - 1.5e-7

What failed there:

* The start-up deck at ss transistors with bcs passives found no operating point ("trouble with
  node vdd" after gmin stepping and the transient fallback). Rerun once by hand with the drawn cells'
  extracted netlists (scripts/devsim.py with that corner), ngspice found it by source stepping and
  the deck settled in 25.2 us. Why the schematic netlist failed was not found, and an operating
  point reached only by source stepping is fragile.
* The actuator's watchdog at ff transistors with wcs passives: the electrode's fall ended 9.77 us
  after the last sense edge against 6.59 us at ff, so it still held 0.324 V at 10 us. Two causes: the
  trip inverter, weak on its NMOS side, tripped between 0.669 and 0.739 of vact over the transistor
  corners, on top of the timer's RC spread of 1.52 (rppd 234 to 286 ohm/sq and its temperature
  terms, MIM +/-10%); and after the cut the pass NMOS beside each pull-up held the electrode near
  0.33 V against the pull-down until the rail fell (0.86 us at ff_wcs). Mended: a balanced, long trip
  inverter (0.485 to 0.488 of vact at every corner), the timer at 2.47 Mohm in sixteen parts (tau 10
  us on the same 4 pF), and an NMOS in series with each pass device that safe turns off. The cut now
  comes 5.84 us (ss_bcs) to 8.73 us (ff_wcs) after the last sense edge, against a frame of 3.91 us,
  and the electrode is at most 2.6e-7 V at 10 us at tt, ss, ff and the four crossings
  (actuator_stop by hand and make crossed). actuator_block at tt, ss and ff: edge 22.7, 25.3 and
  20.8 ns, skew at most 0.75 ns, enable and disable ramps and idle transitions as before;
  actuator_power at tt, ss and ff: at most 2.8e-6 V on the electrodes before vdd is up.
* The compensator's Kp at the tick-7.5 sample missed at every corner, crossed or locked (-0.31 at
  ss, 0.57 to 0.67 elsewhere, 10 to 15% of the step unsettled): the D branch was not settled by 7.5.
  Mended in part (Compensator): with the join at 4.5, Kp at 7.5 is 0.77 to 1.05 and 3.2 to 4.8% of
  the step is unsettled, at every corner and crossing; the first frame with D on kicks out by 16.4
  mV at ss.
* The noise deck's sensitivity at the ff-process corners was 4.5 to 11 times below the trim deck's
  transient slope (0.83 to 1.69 against 6.3 to 7.7 mV/nm), while it agreed within 0.1% at the ss
  corners. Its dc path, a resistor from vx to sum, put vx at vcmi instead of near vcmr, where the
  output cascode leaves saturation at ff. Mended: an inductor with a level shift holds vx near vcmr,
  as in the charge amplifier's stability deck. benches/noise.sp by hand with the drawn cells:
  electrode gain 12.85 at ff (1.28 before), sensitivity 9.26 mV/nm, and a dynamic range of 120.7 dB
  at ff, 116.9 at tt and 112.0 at ss, all at the corner's own temperature.

Phase margins that lead past 180 degrees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the compensator's reset-loop capacitor at a tenth of its side, comp_stability printed a reset
margin of 378 deg and the row passed, because the loop phase at crossover led past 180 degrees and
the margin was not wrapped. Both stability decks now wrap the margin into -180 to 180 degrees (that
case then reads 18 deg at tt, -3 at ss and 5 at ff, benches/comp_stability.sp by hand), and
tests/faults/compensator_reset_cap.patch keeps the case as a planted fault on the compensator's
phase-margin row. With the cells unchanged the two decks print the same margins as before at tt.

Runs in CI
~~~~~~~~~~

The CI run of the first landing's repairs (commit 264e5a4, before the vcm decoupling) ran the
closed-loop deck at tt to its end: a mean reading of 47.31% FS over the last 40 frames and 2.47 mW,
but the per-frame reading spread over 128% FS in those frames, valid was low at the end, and the
mass drifted from -16 nm at release to -62 nm in 100 frames. ngspice stopped the closed-loop deck at
ss at 38.2 us and at ff at 2.31 us (node vcmi, during start-up), and the calibration deck at ss at
8.35 us.

The CI run with vcm decoupled (.ci/run on a clean clone of 4ff9137 with an empty HOME, 8 cores, 102
minutes, 6,124 s of them in the spec check; SIGNOFF OPEN, exit 0) ran the closed-loop deck to its
end at tt and, for the first time, at ff. At tt it gave the same figures as the run by hand above
(48.89% FS, 2.47 mW, mass -25.4 nm at the end, valid high). At ff it read 50.15% FS (row balance, 45
to 52% FS at every corner) with a per-frame spread of 18.7% FS over the last 40 frames, drew 2.97
mW, ended with the mass at -23.2 nm and valid high, and sum and the mass went down to -0.15 and
-0.17 V. At ss ngspice stopped the closed-loop deck at 55.0 us and the calibration deck at 8.42 us.
The other calibration runs (tt, ff and the ten seeds) ran without a stop until CI's limit of 30
minutes a run. The start-up row was met in all six runs (25.2 to 32.1 us). So R1 is cured at tt and
ff on the closed-loop deck, and not at ss.

The CI run with the drawn cells (.ci/run on a clean clone of 3c713c4 with an empty HOME, 8 cores and
one other run on the machine, 110 minutes, 6,263 s of them in the whole circuit's spec check; exit
0) ended in SIGNOFF PASS for signoff/chargeamp.toml and signoff/trimdac.toml, both planted faults
caught, and SIGNOFF OPEN for signoff/silpend.toml with 7 of 20 spec items passed. The closed-loop
deck read 48.73% FS at tt (spread 10.8% FS, 2.47 mW, valid high) and 50.09% FS at ff (spread 15.6%
FS, 2.97 mW, valid high, sum and the mass down to -0.15 and -0.17 V); at ss ngspice stopped it at
13.05 us. No calibration run stopped in ngspice within its 15 minutes, ss included. The closed-loop
runs at tt and ff bound the time. On 2 cores the same run would need about 3.5 hours: about 195
core-minutes of calibration runs, two closed-loop runs of about 95 minutes each and some 10 minutes
of block decks.
