# Ambrel

Ambrel is the reference-electrode (right-leg) driver of a wearable ECG chip in IHP SG13G2. It senses the front
end's common mode, inverts and amplifies it by 10 or 40 against a mid-rail reference, and drives the body's
reference electrode, which holds the body at mid-rail and cancels mains interference. The amplifier is a 3.3 V
Miller two-stage in inverting feedback, built from sg13_hv MOS, rhigh and cap_cmim only, and its bias rides
VDD33 so that the 20 MHz steps of the 1.2 V core do not reach the electrode. In use it sits inside the
right-leg loop, where it works as a follower of the body, so its GBW is kept low (0.3 to 0.73 MHz) and a wake-up
hold settles it at gain -10 before the gain switch opens.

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
```

## 1 Results

The table below gives the worst figure over the corners of each row of the specification, from
`signoff run signoff/ambrel.toml` as run by `.ci/run`. The bias generator and both stages are simulated as drawn
and extracted (capacitance only), the ladder and the level shifters as schematics with estimated wire loads, so
every figure here comes from the extracted core. The corners are typ (tt, 3.3 V, 27 C), slow_cold (ss, wcs
passives, 3.0 V, -20 C) and fast_hot (ff, bcs passives, 3.6 V, 85 C). Rows with samples take ten fixed-seed
mismatch samples at each corner. Margin is the distance to the limit as a share of the limit.

| figure | limit | worst value | corner | margin |
|---|---|---|---|---|
| gain, whole driver at typ (function_typ) | -42 to -38 V/V | -40.38 V/V | typ | 3.9 % |
| gain, whole driver (function) | -42 to -38 V/V | -38.36 V/V | fast_hot | 0.9 % |
| gain error at -10, under mismatch | at most 5 % | 4.15 % | slow_cold | 17 % |
| gain error at -40, under mismatch | at most 5 % | 4.15 % | slow_cold | 17 % |
| phase margin, follower into 10 pF | at least 55 deg | 68.5 deg | fast_hot | 25 % |
| phase margin, loop at -10 | at least 55 deg | 79.2 deg | fast_hot | 44 % |
| phase margin, loop at -40 | at least 55 deg | 83.5 deg | fast_hot | 52 % |
| PSRR at 1 kHz, input-referred, gain -40 | at least 60 dB | 100.3 dB | slow_cold | 67 % |
| output under 100 mVpp 20 MHz on VDD33 | at most 10 mVpp | 1.68 mVpp | fast_hot | 83 % |
| input-referred noise, 0.5 to 150 Hz | at most 3 uV rms | 1.67 uV rms | fast_hot | 44 % |
| start-up into the 1 % band | at most 50 us | 33.0 us | slow_cold | 34 % |
| supply current | at most 300 uA | 217.9 uA | typ | 27 % |
| bias start-up | at most 20 us | 10.1 us | slow_cold | 50 % |
| bias reference current | at least 1 uA | 1.39 uA | slow_cold | 39 % |
| model against transistors, 1 % settling | at most 15 % | not built | | |
| PSRR at 1 MHz (stretch) | at least 35 dB | 16.8 dB, missed | slow_cold | |
| disabled current at 85 C (stretch) | at most 100 nA | 4.3 nA | fast_hot | |

The function row's window is the gain error's, 5 %, and the 50 Hz gain at fast_hot sits 4.1 % low, with the
10 kOhm sources that do not track rhigh setting that spread. The 100-sample runs of `doc/mismatch.rst` give a
worst gain error of 4.41 % and an output offset sigma of 7.2 mV. The stretch PSRR at 1 MHz is set by the low
GBW that the right-leg loop needs, and its cause is written in `signoff/pending`.

The project adds rows of its own, listed below from the same run.

| figure | limit | worst value | corner |
|---|---|---|---|
| right-leg loop, worst of gain -10 and -40 with 22 pF and 220 pF of body | at least 45 deg | 50.9 deg | fast_hot |
| amplifier as a follower into 230 pF | at least 45 deg | 55.0 deg | fast_hot |
| ring at OUT 150 to 200 us after a 1 uA, 1 us kick into the body | at most 1 mVpp | 0.0004 mVpp | every corner |
| start-up under mismatch, share of 30 samples in the 1 % band | at least 0.9 | 0.967 | typ |
| enable inside the driver while VDD12 is absent, share of VDD33 | at most 10 % | 0.04 % | slow_cold |
| inverted enable in the same run, share of VDD33 | at least 90 % | 99.6 % | slow_cold |
| noise of a lone rhigh against 4kTR | 0.9 to 1.1 | 1.000 | every corner |
| LU.b and wide-metal spacing on each drawn cell, the project's own script | 0 violations | 0 | layout |

The right-leg rows hold for the loop as the rld bench draws it: a 51 kOhm || 47 nF electrode, a 10 pF cable and
a front end modelled as a unity buffer into CMS's 10 kOhm source. At fast_hot 150 Ohm in series at OUT leaves
46.0 deg, and a 5 MHz pole in the front end's common-mode path 45.5 deg, so the application is bounded there
(review findings R19 and R20 in `doc/design_review.rst`). The loop reduces 50 Hz mains on the body by 31.9 dB
against a passive electrode held at mid-rail. An electrode shorted to VDD33 draws 45.8 mA at typ, and one
shorted to VSS 0.21 mA.

Each drawn cell has a configuration of kind analog of its own, which requires zero DRC errors in the kit's deck,
an LVS match, and one row on the extracted cell at the three corners. The cells are pictured in
`doc/layout_ambrel_bias.png`, `doc/layout_ambrel_stage1.png` and `doc/layout_ambrel_stage2.png`, written by
`make plots`.

| cell | size | matching | extracted row | value, worst corner |
|---|---|---|---|---|
| ambrel_bias | 136 x 156 um | 1:4 core in one row, centred on XN1, with dummies | bias start-up at most 20 us | 10.1 us, slow_cold |
| ambrel_stage1 | 82 x 154 um | pair in two rows, ABBA cross-coupled, dummies, one n-well on TAIL; mirror interdigitated | mirror pole over gm1 at least 10.3 MHz/mS | 11.1 MHz/mS, fast_hot |
| ambrel_stage2 | 153 x 280 um | M6 and M7 as fingers of one unit, six 75 x 75 um Cc units, Rz as 16 rhigh units | Rz gm6 within 0.7 to 1.5 | 0.94 to 1.04 |

## 2 Pins

The driver's pins, in the order of the `ambrel` subcircuit, are listed below.

| pin | direction | function |
|---|---|---|
| CMS | input | front end's common-mode sense, from a 10 kOhm source |
| REF | input | mid-rail reference, from a 10 kOhm source |
| OUT | output | reference electrode, floating while disabled |
| EN | input, 1.2 V | enable, active high |
| G40 | input, 1.2 V | gain select, high for -40 and low for -10 |
| VDD33 | supply | 3.0 to 3.6 V |
| VDD12 | supply | core supply, 1.08 to 1.32 V |
| VSS | supply | ground |

While VDD12 is absent both shifters hold their outputs low, so the driver reads EN = 0 and G40 = 0. When the
driver is enabled, WAKE holds the gain at -10 whatever G40 says, for 24 us from the start of a 10 us supply ramp
at typ and 35 us at slow_cold.

## 3 Use

The project needs these tools, all found on the machine: `signoff` (the project's sign-off command), ngspice 45
with OSDI, Magic, the IHP SG13G2 PDK under `$PDK_ROOT`, python3 with the klayout module, make and patch. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off. While `signoff/pending` holds rows, the verdict
of `signoff/ambrel.toml` is at best SIGNOFF OPEN.

The make targets below build, check and record the design.

| command | what it does |
|---|---|
| `make build` | draws the three cells with Magic into `build/layout` |
| `make test` | known-answer cases of the bench measurements, the layout rule script and the GDS fix |
| `make typ` | every bench on the whole driver at typical, printing its figures |
| `make bench BENCH=rld CORNER=fast_hot` | one bench at one corner |
| `make mismatch` | 100 mismatch samples of gain, start-up and the ladder, recorded in `doc/mismatch.rst` |
| `make crossings` | each block's shortest benches at the crossings of the ranges, recorded in `doc/crossings.rst` |
| `make inn-sweep` | loop margin against added SUM capacitance, recorded in `doc/sweeps.rst` |
| `make plots` | the PNG pictures of the drawn cells |

`.ci/run` installs what is missing, runs `make build` and `make test`, then `signoff run` on each configuration
in `signoff/`, and prints `signoff/pending`. The runs outside CI use `benches/outside.toml`, which includes the
sign-off configuration and adds the crossing corners and the benches run only there.

## 4 Files

The folders are listed below.

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: `ambrel_bias`, `ambrel_stage1`, `ambrel_stage2`, `ambrel_ladder`, `ambrel_ls`, and the levels `ambrel_opamp` and `ambrel` |
| `layout/` | one Magic Tcl script a drawn cell, the GDS fix for Magic's rhigh, the project's own LU.b and wide-metal script, and the plot script |
| `benches/` | the ngspice decks, their shared measurements in `measure/`, `stats.py` and the configuration of the runs outside CI |
| `signoff/` | the configurations, the copy of the locked limits and the pending list |
| `tests/` | `cases/` with known-answer cases, `faults/` with planted faults |
| `doc/` | design review, design failures, recorded attempts, the runs outside CI and the layout pictures |

## 5 Open items

Everything not built or not met is listed in `signoff/pending`: the real-number model and its row, the ECG run,
the datasheet and the circuit fault that must move a figure of the model, and the stretch row at 1 MHz.
