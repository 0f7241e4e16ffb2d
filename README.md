# silpend

silpend is an analog IP block for IHP SG13G2: a force-balance readout for a capacitive MEMS
accelerometer. It holds the proof mass at rest with time-controlled (PWM) electrostatic force
feedback and reports the force as the duty of its `pwm` output. Each 256 kHz frame senses the mass
position with a correlated-double-sampling charge amplifier, turns it into a command with a
switched-capacitor PD compensator, and applies the full actuation voltage to one electrode for a
time set by a ramp and comparator. Because the force is set by time and not by voltage, a mismatch
between the two actuation capacitors changes gain and offset only. At enable, the control logic
swaps the sensor for a matched reference pair, searches a 6-bit trim code that nulls the readout's
own offset, holds it and connects the sensor.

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
   clk, en, cal_bypass --> silpend_ctrl (SystemVerilog) --> phases, sel, enables, trim, cal_done, valid
   iref --> bias --> block currents, vcmi, vcmr, vcm
```

## Results

All figures below come from the schematic (no layout is drawn yet). Those of the rows come from
`signoff run signoff/silpend.toml` on a clean clone (the run that `make test` makes); the limits are
the specification's.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| Trim DAC step at 3.0 V actuation | at most 0.8% FS | 0.0453 to 0.0460% FS | tt, ss, ff | trim bench |
| Charge-amplifier OTA phase margin, switched load | at least 55 deg | 83.3 to 92.4 deg | every corner at -20 and 85 C | ca_stability bench |
| Compensator OTA phase margin, lowest of reset, P and P+D | at least 55 deg | 63.5 to 79.7 deg | every corner at -20 and 85 C | comp_stability bench |
| Dynamic range in 200 Hz (estimate from .noise with sampled folding, Brownian noise excluded) | at least 86 dB | 111.5 to 124.0 dB | every corner at -20 and 85 C | noise bench |
| Closed-loop reading at half full scale | 47 to 51% (tt), 45 to 52% | not measured | | closedloop bench: ngspice stops before cal_done |
| Power from vdd and vact (the bench's 10 uA reference current is not counted) | at most 3.6 mW | not measured | | closedloop bench: ngspice stops before cal_done |
| Calibration time, offset after trim, offset before trim | 200 us, 0.5% FS | not measured | | calib bench: ngspice stops before cal_done |
| Overshoot, settling, nonlinearity, model agreement | | not built | | the real-number model is not built yet |

Block figures measured while the cells were designed (block decks run by hand at tt and not
committed, schematic):
charge-amplifier input gm 5.75 mS and 1.01 mA; compensator Kp 0.80 and Kd 16.0, 133 uA including
its 10 uA bias; ramp span 0.400 V and comparator delay 15 ns; actuator edges 21 ns into 155 pF with
0.09 ns of skew and 267 uA from vact at 256 kHz; bias 128 uA including the three 10 uA outputs.
The whole-circuit decks do not run to the end yet: ngspice stops them with "timestep too small"
in the first frames after enable. The design notes record what was found and tried.

## Use

Two commands do all the work on a machine that has the tools below:

| Command | What it does |
|---|---|
| `make typical` | builds the sensor model, the logic library and the gm/ID tables, then runs the calibration bench and the closed-loop bench at the typical corner and prints their figures |
| `make test` | builds everything from source, runs the Python tests, runs `signoff run` on each configuration in signoff/, and prints the open items |

`make timed`, `make polarity` and `make capture` repeat the recorded whole-circuit runs named in the
results. `make corners`, `make core` and `make sweep` are not built yet and say so.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE d_cosim | every simulation |
| OpenVAF | compiles the bench sensor (sensor/sensor.va) |
| Verilator | builds the control logic into the library that d_cosim loads (ngspice's vlnggen) |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| Python 3 with numpy, scipy and pytest | measurement code and its tests (requirements.txt) |
| IHP SG13G2 kit under $PDK_ROOT | device models and standard cells |

`.ci/run` installs the Python packages and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level silpend.spice |
| rtl/ | silpend_ctrl and its d_cosim wrapper |
| sensor/ | the Verilog-A bench sensor |
| benches/ | ngspice decks |
| silpend/ | measurement code |
| scripts/ | the gm/ID table generator and the hand-run deck helper |
| signoff/ | the configuration, the locked limits and the open items (signoff/pending) |
| doc/ | design review and design notes |

## Open items

Every row, part and planted fault that is not met or not built yet is listed with its reason in
signoff/pending, which `make test` prints. The main ones are the real-number loop model (and with it
the overshoot, settling, nonlinearity and model-agreement rows), the logic bench and its OpenROAD
flow, the corner and mismatch sweeps as make targets, the drawn charge amplifier and trim DAC, and
the planted faults.
