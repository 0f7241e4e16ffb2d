Design review
=============

The plan was reviewed before design work by readers who had no part in it. Their findings, and the
cases of a second reading of the plan, are kept here with the state of the design that answers each
one. A case marked "later" is listed in signoff/pending until the part that covers it is built.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Mass toward e1 gave a longer e1 pull, so the loop was positive feedback and a 10 nm start
       reached a third of the gap in 0.3 ms.
     - serious
     - Sign table of the architecture, kept in every cell: inverting charge amplifier,
       non-inverting compensator (summing node on the amplifier's + input), rising ramp, and the
       search keeps a trial bit when req is high at tick 12.
     - Closed-loop transistor run with the mass released 20 nm off centre at zero input
       (make polarity's deck at tt by hand, with vcm decoupled): 20.0 nm at release, 10.94 nm
       after 10 frames and 3.01 nm after 20. The sign is right; the return misses the run's
       criterion of half within 10 frames by 0.9 nm, which stays listed in signoff/pending.
   * - 2
     - A first-difference PD gave 14, 17 and 22% overshoot at ss, tt and ff.
     - serious
     - Second-order backward difference in the compensator's D branch (Kd 16.0 and Kp 0.80 from a
       block transient of the cell at tt, run while it was designed and not committed).
     - Later: model steps at every corner and one transistor step at ff.
   * - 3
     - Overload pulled the mass in with a 6 um gap.
     - serious
     - Sensor with a 10 um gap, 0.64 mg and stops at 0.8 d0; release state after three
       full-width frames.
     - Later: model overload of 2 FS for 2 ms at every corner and one transistor run at ff.
   * - 4
     - cal_done rose while the loop was still capturing a 1 g sag.
     - serious
     - cal_done means the trim is held and the sensor connected; valid marks lock.
     - Transistor run at tt with 1 g and the sensor released at its sag (make capture). Not
       completed yet, for the same reason; listed in signoff/pending.
   * - 5
     - The D kick of a 16-LSB trial step was still present at the decision.
     - moderate
     - The logic holds comp_dj low during the search, two frames a bit.
     - The calib bench prints the final code. Later: logic bench over the whole trim span.
   * - 6
     - A static electrode pulls the mass in (pull-in at 2.4 V).
     - moderate
     - The actuator holds both outputs at 0 V while en is low, while vdd is absent at power-up,
       and 10 us after the last sense edge.
     - Block runs of the actuator (req stopped for 20 us, vact 40 us before vdd) were made while
       the cell was designed; the committed benches for both cases are later.
   * - 7
     - Benches were longer than budgeted and did not start from balance.
     - serious
     - The closed-loop bench clamps the sensor at balance until cal_done; the calibration bench
       uses one enable.
     - Whole-circuit frames timed at tt (make timed: 54 s a frame on one core in the run state,
       42 s in the settle state; design notes), and the CI budget redone from them.
   * - 8
     - The Cf reset charge moved the shared references and the mass potential.
     - moderate
     - Unity-gain reset, separate vcmr, vcm and vcmi (vcmr 4.4 kohm at tt on the bias cell's block
       deck, not committed).
     - Later: closed-loop runs at -0.8 and +0.8 FS at ss and ff printing the references.
   * - 9
     - The ramp span followed iref and the MIM corner.
     - moderate
     - The ramp is a cap_cmim charged by a current from iref, so its span tracks the MIM corner
       only (0.362 V at ss and 0.451 V at ff against 0.364 and 0.444 V expected).
     - Block runs of pwmgen at ss and ff made while the cell was designed; a committed bench is
       later.
   * - 10
     - Headroom at 1.08 V and -20 C.
     - serious
     - vcm at vdd/2; the charge amplifier keeps 61 dB of gain at its full-scale swing at ss.
     - Block runs of the charge amplifier at ss; the committed operating-point bench is later.
   * - 11
     - The D branch railed the compensator at the start of sense.
     - moderate
     - The D branch joins at tick 6, after vx has settled.
     - Later: transient of charge amplifier and compensator at +/-FS at ss.
   * - 12
     - The nonlinearity case was narrower than the row's words.
     - moderate
     - The row applies the 20% mismatch to the force; the model prints the other case.
     - Later: model nonlinearity in both cases at ss and ff.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Case
     - State
     - Answer
     - Test or run
   * - 1
     - At 3.0 V with 1 g the overload release fought the sag forever and valid never rose.
     - fixed in the logic
     - After each entry to run, release is armed only once valid has risen, or after 256 frames
       (1 ms) without it.
     - Later: capture from +/-1 g with the real logic at 3.0 and 3.6 V (listed in
       signoff/pending).
   * - 2
     - Rows that must hold on the extracted layout were gated only on the schematic.
     - not built yet
     - The drawn charge amplifier and trim DAC get a configuration of kind analog with DRC, LVS
       and the extracted rows ota_phase_margin and dynamic_range.
     - Listed in signoff/pending (drawn_core).
   * - 3
     - Starting or stopping an actuator moves one electrode alone and kicks the mass node.
     - partly fixed
     - The actuator ramps the moving electrode over about 4 us, and the logic holds the charge
       amplifier and the compensator in reset for the two ramp frames and the D branch off for two
       more. While the rail still ramps, a swap drops one electrode faster than the weak header
       lifts the other: the closed-loop deck at tt by hand printed sum down to -0.24 V and the
       mass down to -0.26 V for about 10 ns after cal_done, below vss, so the check is not met
       yet (design notes, "State changes").
     - closedloop bench (sum_min_v, mass_min_v); make release; listed in signoff/pending
       (state_change_kick).
   * - 4
     - Compensator stability was checked only in its easiest feedback state.
     - fixed
     - comp_stability measures reset, P alone and P with D, each with its real load, and prints
       the lowest as pm_deg.
     - comp_stability at every corner and at -20 and 85 C (63.5 degrees worst, signoff run of
       .ci/run on a clean clone).

Findings on the first landing and on the gates-and-phases change
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The whole-circuit decks stopped in ngspice with "timestep too small" in the first frames.
     - serious
     - chgtol 1e-17 and a 10 ns step ceiling in every whole-circuit deck; gate chains that an
       analog event starts kept short (the comparator, its latch and the actuators only); in
       pwmgen's end gate and req latch the late input sits next to the output. Not cured at ss:
       there the comparator's crossing still carries the req chain into the reference actuator's
       level shifter within one step, and Newton diverges (design notes, "The stop at ss").
       With the trapezoidal rule the stops come at random crossings, one in about 30 to 120.
       Gear's method ran through, but the closed-loop runs then outlast their 120-minute limit in
       CI, so the decks keep the trapezoidal rule.
     - Every whole-circuit deck of signoff/silpend.toml at tt, ss, ff and on the ten seeds; the
       runs that ended are listed in the design notes.
   * - R2
     - A frame cost far more than CI can pay.
     - serious
     - Phases, non-overlap and delays made in silpend_ctrl; the cells keep only the comparator, the
       req latch, the actuators' holds and a few kit delay cells; no kit buffer on the clock pin.
       The frame still costs 42 to 54 s, three and a half to four and a half times the 12 s budget (design notes, make timed).
     - make timed; the crossing and time-point counts in the design notes.
   * - R3
     - The offset readout was not settled.
     - serious
     - The calibration deck reads each offset as two windows of 6 frames at the end of a 28-frame
       (trimmed) and a 25-frame (untrimmed) readout, and its post fails when the two differ by more
       than 0.02% FS. At tt by hand the readout did not settle, from a 2.5% FS rms frame-to-frame
       spread (design notes).
     - calib bench (offset_early_signed_pct beside offset_signed_pct).
   * - R4
     - The search decided at tick 11.5.
     - serious
     - req is taken at 12.0 by the first of two flops and used at the frame end.
     - calib bench (final code and settled offset); later the logic bench.
   * - R5
     - Documented figures came from decks that were not kept.
     - moderate
     - Block decks committed (pwmgen, compensator, actuator, start-up); figures without a kept deck
       were dropped from the README and the design notes.
     - Each figure names its deck or make target.
   * - R6
     - Start-up and mode changes were shown only through the whole circuit.
     - moderate
     - Start-up deck of the bias, the charge amplifier, the compensator and pwmgen from en; actuator
       decks with vact 1 ms before vdd and with the clock stopped for 1 ms.
     - startup, actuator_power and actuator_stop in signoff/silpend.toml at every corner.
   * - G1
     - The low-side full-width flag never fired.
     - serious
     - Flags taken at 8.5 and 15.5, each counted in the frame it leaves the synchroniser.
     - make release's deck at tt by hand (closed loop stepped to -1.2 FS): valid fell 20.1 us
       after the step; later the logic bench at +1.2 and -1.2 FS.
   * - G2
     - The pwmgen sample did not fit a 122 ns phase grid.
     - serious
     - One phase at 7.5 and two kit delay cells in pwmgen for the zero, track and ramp order.
     - benches/pwmgen_block.sp at ss (readings -0.874 and +0.863 at -0.8 and +0.8 FS); make span.
   * - G3
     - Release restarted while the mass rang, and an enabled actuator kicked sum.
     - serious
     - Leaving release clears the arming; the actuator ramps the moving electrode over about 4 us,
       and the logic holds the front end in reset for two frames and the D branch off for two more.
     - closedloop prints sum and mass extremes after cal_done; make release; later the model's
       overload run.
