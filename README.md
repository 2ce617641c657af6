# Ambrel

Ambrel is the reference-electrode (right-leg) driver of a wearable ECG chip in IHP SG13G2. It senses the front
end's common mode, inverts and amplifies it by 10 or 40 against a mid-rail reference, and drives the body's
reference electrode, which holds the body at mid-rail and cancels mains interference. The amplifier is a 3.3 V
Miller two-stage in inverting feedback, built from sg13_hv MOS, rhigh and cap_cmim only, and its bias rides
VDD33 so that the 20 MHz steps of the 1.2 V core do not reach the electrode. In use it sits inside the
right-leg loop, where it works as a follower of the body, so its GBW is kept low (0.3 to 0.73 MHz) and a wake-up
hold settles it at gain -10 before the gain switch opens. Its output PMOS's gate line rides on 27 pF to VDD33,
so that supply ripple above the loop's bandwidth stays off the electrode.

An output current limit holds the electrode's current between 20 and 50 uA when OUT is shorted to either rail or
held at mid-rail against the loop, and a lead-off flag LOFF on the 1.2 V side rises once the limit has held for
a deglitch time, which happens when the electrode comes off and mains on the body pushes the loop into the
rails. The limit does not yet hold a fault through a series resistance that lets M6 pull OUT near VSS first;
datasheet section 6.1 gives the currents measured in such faults.

```
               VDD12 | VDD33
  EN  --> [shift EN ] -- ON, ON_B -----> [bias] -- PB1 -------------+-- PB2 ---------+
  G40 --> [shift G40] -- HIGH, HIGH_B      |  PB1, PB2 held to VDD33 |                |
                           |               +-- WAKE, high from EN    v                v
                           |                   until a timer runs  [stage 1] - D2 -> [stage 2] --+-- OUT
  CMS ~10k~ --+-[Rin 90k]--+-- SUM ---------------------------> INN   INP   Cc 51 pF, Rz on OUT  |
              +-[CARM 9.6p]+                                           |                           |
  REF ~10k~ -----------------------------------------------------------+                           |
                           +-- [R1] --+-- T -- [R2] --+--------------------------------------------+
                           +-[Clead]--+               |
                                      +-[gain switch]-+   closed at -10 and while WAKE is high

  D2, PB2, OUT --> [limit] window on D2 (M6 replica against M7 replica), its own Vgs/R reference;
                           sourcing: lifts PB2 to I_LIM, sinking: clamps D2 at I_LIM and turns M7 off
                      | LIM (3.3 V)
                      v
                   [loff]  RC deglitch, Schmitt trigger, low while EN is low or WAKE high --> LOFF (1.2 V)
```

## 1 Results

The datasheet, `doc/datasheet.rst`, gives every figure with its limit, its value at each corner, its source and
the run that made it. This revision adds the output current limit and the lead-off flag. The table below repeats
the worst corner of the main rows from this revision's sign-off run in the working tree (datasheet section 10):
`signoff run signoff/ambrel.toml --only =spec`, with the rld bench's corners run again by `signoff sim`, the bias
generator and both stages drawn and extracted (capacitance only) and the ladder, level shifters, limit and
lead-off flag as schematics with estimated wire loads. The last two rows come from the real-number model against
those netlists. `.ci/run` on a clean clone with an empty HOME passed in 37 minutes on 8 cores.

| figure | limit | worst value | corner |
|---|---|---|---|
| gain, whole driver | -42 to -38 V/V | -38.36 V/V | fast_hot |
| gain error at -10 and -40, under mismatch | at most 5 % | 4.201 % | slow_cold sample 4 |
| phase margin, follower into 10 pF | at least 55 deg | 68.5 deg | fast_hot |
| phase margin, loop at -10 and -40 | at least 55 deg | 79.2 deg | fast_hot |
| PSRR at 1 kHz, input-referred, gain -40 | at least 60 dB | 100.2 dB | slow_cold |
| output under 100 mVpp 20 MHz on VDD33 | at most 10 mVpp | 2.285 mVpp | slow_cold |
| input-referred noise, 0.5 to 150 Hz | at most 3 uV rms | 1.669 uV rms | fast_hot |
| start-up into the 1 % band | at most 50 us | 31.77 us | slow_cold |
| supply current | at most 300 uA | 231.3 uA | typ |
| right-leg loop, both gains, 22 pF and 220 pF of body | at least 45 deg | 50.88 deg | fast_hot |
| held fault current, four faults, ten samples | at most 50 uA | 43.43 uA | fast_hot sample 9 |
| held fault current, four faults, ten samples | at least 20 uA | 22.9 uA | slow_cold sample 7 |
| recovery after a fault into the 1 % band | at most 200 us | 100.6 us | slow_cold |
| LIM at both ends of the output range | at most 10 % of VDD33 | 6.477e-06 % | fast_hot |
| LOFF with the electrode in place | never above half of VDD12 | 1.091e-05 % | fast_hot |
| LOFF high with the electrode off | at least 0.8 of the time | 0.9705 | fast_hot |
| LOFF low after the electrode's return | at most 20 ms | 0.04881 ms | slow_cold |
| PSRR at 1 MHz (stretch) | at least 35 dB | 35.22 dB | slow_cold |
| disabled current at 85 C (stretch) | at most 100 nA | 4.629 nA | fast_hot temp=85 |
| model against transistors, 1 % settling of a 100 mV step | at most 15 % | 4.227 % | fast_hot |
| model's gain at -40 | -42 to -38 V/V | -38.35 V/V | fast_hot |

## 2 Pins

The driver's pins, in the order of the `ambrel` subcircuit, are listed below.

| pin | direction | function |
|---|---|---|
| CMS | input | front end's common-mode sense, from a 10 kOhm source |
| REF | input | mid-rail reference, from a 10 kOhm source |
| OUT | output | reference electrode, floating while disabled |
| EN | input, 1.2 V | enable, active high |
| G40 | input, 1.2 V | gain select, high for -40 and low for -10 |
| LOFF | output, 1.2 V | lead-off flag, high once the output current has been limited for longer than the deglitch time; drives one core gate and 20 fF |
| VDD33 | supply | 3.0 to 3.6 V |
| VDD12 | supply | core supply, 1.08 to 1.32 V |
| VSS | supply | ground |

While VDD12 is absent both shifters hold their outputs low, so the driver reads EN = 0 and G40 = 0. When the
driver is enabled, WAKE holds the gain at -10 whatever G40 says, for 24 us from the start of a 10 us supply ramp
at typ and 35 us at slow_cold.

## 3 Use

On a fresh clone, these two commands do all the set-up (the Python modules, the drawn cells) and then the work:

```
make typ     # the main job: every bench on the whole driver at typical, printing its figures
make test    # the known-answer tests that .ci/run calls
```

The project needs these tools, all found on the machine: `signoff` (the project's sign-off command), ngspice 45
with OSDI, Magic, Icarus Verilog 13 (`iverilog`, `vvp`), the IHP SG13G2 PDK under `$PDK_ROOT`, python3 with the
klayout module and matplotlib (which `make` installs with pip when they are missing), make and patch. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off. While `signoff/pending` holds rows, the verdict
of `signoff/ambrel.toml` is at best SIGNOFF OPEN.

The make targets below build, check and record the design.

| command | what it does |
|---|---|
| `make build` | draws the three cells with Magic into `build/layout` |
| `make test` | known-answer cases of the bench measurements, the layout rule script, the GDS fix, the model and the datasheet scripts |
| `make typ` | every bench on the whole driver at typical, printing its figures (builds the drawn cells first) |
| `make bench BENCH=rld CORNER=fast_hot` | one bench at one corner |
| `make mismatch` | 100 mismatch samples of gain, start-up, the ladder and the limit, recorded in `doc/mismatch.rst` |
| `make crossings` | each block's shortest benches at the crossings of the ranges, recorded in `doc/crossings.rst` |
| `make inn-sweep` | loop margin against added SUM capacitance, recorded in `doc/sweeps.rst` |
| `make ecg` | one second of ECG common mode on the model at typ, recorded in `doc/ecg.rst` |
| `make curves` | the datasheet's typical curves, from nominal runs at typ |
| `make plots` | the PNG pictures of the drawn cells |

`.ci/run` installs what is missing, runs `make build` and `make test`, then `signoff run` on each configuration
in `signoff/`, draws the curves again from that run, checks that the datasheet's tables of figures equal the run,
and prints `signoff/pending`. The runs outside CI use `benches/outside.toml`, which includes the
sign-off configuration and adds the crossing corners and the benches run only there.

## 4 Files

The folders are listed below.

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: `ambrel_bias`, `ambrel_stage1`, `ambrel_stage2`, `ambrel_ladder`, `ambrel_ls`, `ambrel_limit`, `ambrel_loff`, and the levels `ambrel_opamp` and `ambrel` |
| `layout/` | one Magic Tcl script a drawn cell, the GDS fix for Magic's rhigh, the project's own LU.b and wide-metal script, and the plot script |
| `benches/` | the ngspice decks, their shared measurements in `measure/`, `stats.py` and the configuration of the runs outside CI |
| `model/` | the real-number model, its step and ECG testbenches, the model bench and its measurements |
| `signoff/` | the configurations, the copy of the locked limits and the pending list |
| `tests/` | `cases/` with known-answer cases, `faults/` with planted faults |
| `doc/` | the datasheet with its table and curve scripts, design review, design failures, recorded attempts, the runs outside CI and the PNG pictures |

## 5 Open items

Everything not met or not built is listed in `signoff/pending`, which CI prints. Every row of the specification
and of the project that is built is met in the run above. The limit's hold through a series resistance, the
operating-point bench and the operating points from ngspice's own search (design review, section 8) are not built
in this revision and stand there as rows without a colon. It holds the four cells that are still
schematics (the limit, the lead-off flag, the ladder and the shifters), which the next step draws, and the
limit's 100-sample mismatch and crossing runs outside CI, which have not been run on the cells as they now are.
What was not run is listed at the end of the datasheet.
