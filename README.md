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

RESULTS_TABLE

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
