# Ambrel

Ambrel is the reference-electrode (right-leg) driver of a wearable ECG chip in IHP SG13G2. It senses the front
end's common mode, inverts and amplifies it by 10 or 40 against a mid-rail reference, and drives the body's
reference electrode, which holds the body at mid-rail and cancels mains interference. The amplifier is a 3.3 V
Miller two-stage in inverting feedback, built from sg13_hv MOS, rhigh and cap_cmim only, and its bias rides
VDD33 so that the 20 MHz steps of the 1.2 V core do not reach the electrode.

```
               VDD12 | VDD33
  EN  --> [shift EN ] -- ON, ON_B -----> [bias] -- PB1 -------------+-- PB2 ---------+
  G40 --> [shift G40] -- HIGH, HIGH_B      PB1 and PB2 held to VDD33 |                |
                           |               by cap_cmim               v                v
  CMS ~10k~ [Rin 90k] --+-- SUM -----------------------------> INN [stage 1] -- D2 --> [stage 2] --+-- OUT --> electrode
                        |                                      INP                    Cc, Rz       |   10 pF, 100k to mid-rail
  REF ~10k~ ----------------------------------------------------+                                  |
                        |                                                                          |
                        +-- [R1] --+-- T -- [R2] --+-----------------------------------------------+
                        +-[Clead]--+               |
                                   +-[gain switch]-+   closed at -10, driven by HIGH and HIGH_B
```

## 1 Results

The table below gives the worst figure over the corners of each row, from `signoff run signoff/ambrel.toml` on
the schematic (no cell is drawn yet). The corners are typ (tt, 3.3 V, 27 C), slow_cold (ss, wcs passives,
3.0 V, -20 C) and fast_hot (ff, bcs passives, 3.6 V, 85 C). Rows with samples take ten fixed-seed mismatch
samples at each of their corners.

| figure | limit | value | corner |
|---|---|---|---|
| gain, whole driver at typ (function_typ) | -42 to -38 V/V | -40.44 V/V | typ |
| gain, whole driver (function) | -42 to -38 V/V | -41.61 V/V | slow_cold |
| gain error at -10, under mismatch | at most 5 % | 4.60 % | slow_cold |
| gain error at -40, under mismatch | at most 5 % | 4.48 % | slow_cold |
| phase margin, follower into 10 pF | at least 55 deg | 69.7 deg | fast_hot |
| phase margin, loop at -10 | at least 55 deg | 83.9 deg | fast_hot |
| phase margin, loop at -40 | at least 55 deg | 79.9 deg | fast_hot |
| PSRR at 1 kHz, input-referred, gain -40 | at least 60 dB | 104.6 dB | fast_hot |
| output under 100 mVpp 20 MHz on VDD33 | at most 10 mVpp | 1.37 mVpp | fast_hot |
| input-referred noise, 0.5 to 150 Hz | at most 3 uV rms | 2.27 uV rms | fast_hot |
| start-up into the 1 % band | at most 50 us | 26.3 us | slow_cold |
| supply current | at most 300 uA | 94.0 uA | typ |
| bias start-up | at most 20 us | 10.0 us | slow_cold |
| bias reference current | at least 1 uA | 1.39 uA | slow_cold |
| model against transistors, 1 % settling | at most 15 % | not built | |
| PSRR at 1 MHz (stretch) | at least 35 dB | 33.4 dB, missed | slow_cold |
| disabled current at 85 C (stretch) | at most 100 nA | 4.1 nA | fast_hot |

The project adds four rows of its own, listed below from the same run.

| figure | limit | value | corner |
|---|---|---|---|
| enable inside the driver while VDD12 is absent, share of VDD33 | at most 10 % | 0.04 % | slow_cold |
| inverted enable in the same run, share of VDD33 | at least 90 % | 99.9 % | slow_cold |
| start-up under mismatch, share of samples in the 1 % band | at least 0.9 | 1.0 | typ |
| noise of a lone rhigh against 4kTR | 0.9 to 1.1 | 1.000 | every corner |

The start-up yield is marginal. The worst of the ten samples ends 15.2 mV from mid-rail against a 16.5 mV band,
and another set of ten seeds run with `signoff sim` left two samples outside.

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

While VDD12 is absent both shifters hold their outputs low, so the driver reads EN = 0 and G40 = 0.

## 3 Use

The project needs these tools, all found on the machine: `signoff` (the project's sign-off command), ngspice 45
with OSDI, the IHP SG13G2 PDK under `$PDK_ROOT`, python3, make and patch. Only a `signoff run` whose last line
reads SIGNOFF PASS is signed off. While `signoff/pending` holds rows, the verdict is at best SIGNOFF OPEN.

Two commands do all the set-up and checking:

```
make typ      # every bench on the whole driver at typical, printing its figures
make test     # known-answer cases of the bench measurements
```

`.ci/run` installs what is missing, runs `make build` and `make test`, then `signoff run` on each configuration
in `signoff/`, and prints `signoff/pending`. `make bench BENCH=loop CORNER=fast_hot` runs one bench at one
corner.

## 4 Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: `ambrel_bias`, `ambrel_stage1`, `ambrel_stage2`, `ambrel_ladder`, `ambrel_ls`, and the levels `ambrel_opamp` and `ambrel` |
| `benches/` | the ngspice decks, and in `measure/` the measurements that they share |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | `cases/` with known-answer decks for the measurements, `faults/` with planted faults |
| `doc/` | the design review table, design failures and recorded attempts |

## 5 Open items

Everything not built or not met is listed in `signoff/pending`: the real-number model and its row, the ECG run,
the datasheet, the drawn cells and their rule checks, the layout fault and the model fault, and the runs outside
CI (crossings, the 100-sample ladder run, the C(INN) sweep and the mirror pole probe).
