# silpend

silpend is an analog IP block for IHP SG13G2: a force-balance readout for a capacitive MEMS
accelerometer. It holds the proof mass at rest with time-controlled (PWM) electrostatic force
feedback and reports the force as the duty of its `pwm` output. pwm rises at tick 4 of each 16-tick
frame of the 4.096 MHz clock, and its duty runs from 25% at -FS through 50% at zero to 75% at +FS.
Full scale is C0 vact (vact - 2 vcmi) / (4 d0 m), with C0 the 140 pF of each electrode at rest, d0
the 10 um gap, m the 0.64 mg mass and vcmi 0.3 V: about 4.0, 5.0 and 6.0 g at 3.0, 3.3 and 3.6 V of
vact, as the closed-loop deck computes it (afs_g in benches/closedloop.sp). Each 256 kHz frame
senses the mass position with a correlated-double-sampling charge amplifier, turns it into a command
with a switched-capacitor PD compensator, and applies the full actuation voltage to one electrode
for a time set by a ramp and comparator. Because the force is set by time and not by voltage, a
mismatch between the two actuation capacitors changes gain and offset only. At enable, the control
logic swaps the sensor for a matched reference pair, searches a 6-bit trim code that nulls the
readout's own offset, holds it and connects the sensor.

```
    sensor (bench)                              refpair
  e1 --||-- mass --||-- e2                r1 --||-- rc --||-- r2
  |          |           |                |          |          |
  +---- actuator (s) ----+                +---- actuator (r) ---+      vact domain
         ^   |                                   ^   |
         |   +--------------+  +-----------------+---+
         |                  |  |
         |            refpair select (sel) --> sum <-- trimdac <-- trim[5:0]
         |                                      |
         |                                 chargeamp --vx--> compensator --vcmd--> pwmgen
         |                                                                           |
         +---------------------------------- req <-----------------------------------+
   clk, en, cal_bypass, pwm --> silpend_ctrl (SystemVerilog) --> every phase, select, enables,
                                                                 trim plates, cal_done, valid
   iref --> bias --> block currents, vcmi, vcmr, vcm
```

silpend_ctrl makes every switch phase on a half-tick grid from both clock edges, and each phase
reaches its switches through one kit buffer (and a kit inverter where a transmission gate needs the
complement). The analog cells keep only the gates that an analog event times (the comparator and its
req latch) or that must act without the logic (the actuators' 0 V holds and watchdog).

## Results

The charge amplifier and the trim DAC are drawn (layout/), and every bench of the whole circuit
runs them from their extracted netlists, with parallel units merged; the other cells are
schematics. The limits are the specification's. Rows marked CI come from `signoff run` on each
configuration in signoff/ in .ci/run on a clean clone of commit 3c713c4; the others name the deck or
run that made them.

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| Closed-loop reading at half full scale | 47 to 51% FS at tt | 48.73% FS, met (mean of the last 40 of 100 frames; see below) | tt | drawn cells extracted, others schematic; CI |
| Closed-loop reading at every corner | 45 to 52% FS | tt 48.73%, ff 50.09%; in CI ngspice stops the deck at ss at 13.1 us; by hand with Gear's method 48.07% at ss | tt, ss, ff | CI; ss by hand (schematic cells) |
| Power from vdd and vact (the bench's 10 uA reference current is not counted) | at most 3.6 mW | 2.47 mW (2.97 mW at ff, printed) | tt | CI |
| Calibration time | at most 200 us | 117.7 us (code 21) at tt and 117.73 us (code 21) at ss; not measured in CI | tt, ss | schematic, calibration deck by hand (at ss with Gear's method) |
| Offset after trim | at most 0.5% FS | not settled: last two 6-frame windows +0.47 and -0.43% FS at tt, -1.24 and -0.29% FS at ss | tt, ss | schematic, calibration deck by hand (at ss with Gear's method) |
| Offset before trim (printed) | | not settled: last two 6-frame windows +0.80 and +0.22% FS | tt | schematic, calibration deck by hand |
| Start-up of bias and self-biased blocks | at most 62.5 us | 25.2 to 32.1 us | every corner at -20 and 85 C | CI |
| Trim DAC step at 3.0 V actuation | at most 0.8% FS | 0.0460 to 0.0466% FS | tt, ss, ff | extracted; CI, in both signoff/trimdac.toml and signoff/silpend.toml |
| Charge-amplifier OTA phase margin, switched load | at least 55 deg | 83.06 to 92.21 deg (83.26 to 92.33 with units merged) | every corner at -20 and 85 C | extracted; CI, signoff/chargeamp.toml (signoff/silpend.toml) |
| Compensator OTA phase margin, lowest of its states | at least 55 deg | 63.4 to 79.7 deg | every corner at -20 and 85 C | schematic, CI |
| Dynamic range in 200 Hz (estimate from .noise with sampled folding, Brownian noise excluded) | at least 86 dB | 110.9 to 122.5 dB | every corner at -20 and 85 C | charge amplifier and trim DAC extracted; CI |
| Overshoot, settling, nonlinearity, model agreement | | not built | | the real-number model is not built yet |

The closed-loop deck at tt (CI, and the same figures by hand with scripts/devsim.py) read 48.73% FS
on the mean of the last 40 frames, ended with the mass at -25.5 nm and valid high, and drew 2.47 mW.
The per-frame reading still spreads over 10.8% FS in those frames (15.6% at ff), and across the
actuator's enable the mass and sum dip to -0.26 and -0.24 V for about 10 ns (design notes, "State
changes"). The compensator's D branch now joins at tick 4.5, which leaves 3.0 to 4.8% of a step
unsettled at the 7.5 sample instead of 11.6 to 14.2% (benches/compensator_block.sp by hand); the
closed-loop deck at tt by hand with it read 48.93% FS with a spread of 10.15% FS. Those changes and
the actuator's new watchdog came after the CI run of 3c713c4. A CI run of 4fca2fd with Gear's method
in the whole-circuit decks failed: its three closed-loop runs reached their 120-minute limit before
their end, so the decks went back to the trapezoidal rule (design notes, "The stop at ss").

A whole-circuit frame costs about 42 s on one ngspice thread at tt in the settle state and 54 s in
the run state (make timed, before the cells were drawn; design notes, "Gates and phases"), against
the 12 s that the plan set. The closed-loop deck therefore takes about 100 minutes a run, and CI
stops each calibration run at the bench's 5-minute limit so that the closed-loop runs keep the cores; the
calibration rows stay open in signoff/pending until the frame is cheaper. The CI run took 110
minutes on 8 cores.

## Drawn core

| Charge amplifier, 198.8 x 204.3 um | Trim DAC, 115.6 x 85.8 um |
|---|---|
| ![charge amplifier](doc/chargeamp.png) | ![trim DAC](doc/trimdac.png) |

Both cells pass the kit's DRC deck and LVS, and their rows hold on Magic's extracted netlists at
every corner (`make core`). The charge amplifier's input pair, folding sinks, cascodes and loads are
interdigitated about common centres with end dummies, and Cf's halves sit in a ring of dummy
capacitors; the trim DAC's units are placed about bit 0 at the centre inside a dummy ring, with sum
over grounded metal. The pictures are made by `make pictures` from the layout scripts.

## Use

Two commands do all the work on a machine that has the tools below:

| Command | What it does |
|---|---|
| `make typical` | builds the sensor model, the logic library and the gm/ID tables, then runs the calibration deck and the closed-loop deck at the typical corner by hand, without CI's time limits, and prints their figures (about 3 hours on one core) |
| `make test` | builds everything from source, runs the Python tests, runs `signoff run` on each configuration in signoff/, and prints the open items |

cells/silpend.spice names the logic library as $ROOT/build/cosim/silpend_ctrl_cosim.so, which make
builds; a deck of your own replaces $ROOT with the project's path.

Recorded whole-circuit runs at one corner (CORNER=tt by default), each printing its figures:

| Target | Run |
|---|---|
| `make timed` | frame cost of the closed-loop deck over 10 frames of the run state, with ngspice's counters |
| `make polarity` | zero input, mass released 20 nm off centre: the displacement must decay |
| `make capture` | 1 g, mass released at its sag: time from cal_done to valid |
| `make release` | half full scale, then -1.2 FS: valid must fall and release must run; sum and mass extremes |
| `make span` | closed-loop readings at -0.8 and +0.8 FS |

| `make core` | the drawn cells: DRC, LVS, extraction and their rows on the extracted netlists |
| `make corners` | calibration and closed loop at ss and ff, calibration on ten mismatch seeds (hours on 4 cores; JOBS sets the count) |
| `make crossed` | each block's shortest deck at four crossed corners |
| `make pictures` | the layout pictures in doc/ |

`make sweep` is not built yet and says so.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE d_cosim | every simulation |
| OpenVAF | compiles the bench sensor (sensor/sensor.va) |
| KLayout with the kit's PCells | draws the charge amplifier and the trim DAC (layout/) |
| Magic and netgen | extraction and LVS, run by signoff |
| Verilator | builds the control logic into the library that d_cosim loads (ngspice's vlnggen) |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| Python 3 with numpy, scipy and pytest | measurement code and its tests (requirements.txt) |
| IHP SG13G2 kit under $PDK_ROOT | device models and standard cells |

`.ci/run` installs the Python packages and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level silpend.spice |
| layout/ | the layout scripts of the charge amplifier and the trim DAC |
| rtl/ | silpend_ctrl, its phase windows and its d_cosim wrapper |
| sensor/ | the Verilog-A bench sensor |
| benches/ | ngspice decks: the signoff benches and the block decks |
| silpend/ | measurement code |
| scripts/ | the gm/ID table generator, the hand-run deck helper, the frame timer and the compensator deck's generator |
| signoff/ | the configurations (the whole circuit and the two drawn cells), the locked limits and the open items (signoff/pending) |
| tests/ | tests of the measurement code, their inputs (cases/) and the planted faults (faults/) |
| doc/ | design review and design notes |

## Open items

Every row, part and planted fault that is not met or not built yet is listed with its reason in
signoff/pending, which `make test` prints. The main ones are the frame cost (and with it the
calibration rows in CI), the real-number loop model (and with it the overshoot, settling,
nonlinearity and model-agreement rows), the logic bench and its OpenROAD flow, the stops at ss,
the runs of `make corners`, and two of the four planted faults. Three crossed corners failed a
block deck (design notes, "Crossed corners").
The compensator's D branch is not settled at tick 7.5 with the input's real impedance, which at ss
turns its dc gain negative on the block deck (design notes).
