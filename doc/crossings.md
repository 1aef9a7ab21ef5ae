# Crossings of the ranges

The sign-off corners pair slow process with low supply and fast process with high supply, and
move resistors and capacitors with the transistors. Outside CI we also run the shortest bench of
each block where the specified ranges cross the other way: slow and cold at 3.3 V, fast and hot
at 2.2 V, and the passives against the transistors (res_high_po and MIM high with ff, low with
ss). bench/crossings.toml includes signoff/pumreg.toml, so the benches and rows are the project's
own, and only these corners are added.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_3v3_0C | ss | 3.3 V | 0 C | high |
| ff_2v2_70C | ff | 2.2 V | 70 C | low |
| ff_3v3_0C_rc_high | ff | 3.3 V | 0 C | high |
| ss_2v2_70C_rc_low | ss | 2.2 V | 70 C | low |
| ss_2v2_0C_rc_low | ss | 2.2 V | 0 C | low |

The benches and the block that each one stands for:

| Bench | Block |
|---|---|
| startup | bias generator and its start-up branch |
| stb (six loads) | error amplifier and main loop |
| driver_stb (three loads) | SRE driver |
| loadstep | SRE driver, its boosts and the class-AB compensation |
| dropout | pass device |
| function | divider and the whole regulator |
| iq | ground current |

## Results

All figures come from this command at commit ae09b45, with the EA extracted and the driver as
its schematic with its extracted wire loads, as in the whole sign-off:

```
make crossings
```

which runs `signoff sim bench/crossings.toml function iq dropout startup stb driver_stb loadstep
--corner ss_3v3_0C,ff_2v2_70C,ff_3v3_0C_rc_high,ss_2v2_70C_rc_low,ss_2v2_0C_rc_low --samples 0
-j 2 --out build/crossings`. Every bench gave its figures. A figure in bold misses its row. The
phase margins are the lowest over the loads of each row (0.05, 0.5 and 5 mA, and 1 to 2 mA for
the main loop).

| Corner | function (%) | load step (mV) | release peak (V) | startup (us) | startup peak (V) | stb, min (deg) | driver_stb, min (deg) | dropout (mV) | ground (uA) |
|---|---|---|---|---|---|---|---|---|---|
| limit | 3 | 180 | 1.98 | 50 | 1.98 | 45 | 45 | 20 | 40 |
| ss_3v3_0C | 0.157 | 154.7 | 1.951 | 23.2 | 1.80 | 56.6 | **39.8** | 0.038 | 31.3 |
| ff_2v2_70C | 0.023 | **196.6** | 1.973 | 20.5 | 1.80 | 45.1 | 46.1 | 0.044 | **43.7** |
| ff_3v3_0C_rc_high | 0.173 | 145.7 | 1.938 | 27.5 | 1.80 | 56.3 | **40.6** | 0.026 | 32.3 |
| ss_2v2_70C_rc_low | 0.026 | **416.5** | **1.989** | 34.7 | 1.80 | **35.2** | **44.9** | 0.073 | **43.3** |
| ss_2v2_0C_rc_low | 0.017 | 168.8 | 1.968 | 40.1 | **2.05** | 45.9 | **44.9** | 0.046 | 38.7 |

The ground-current row is specified at typical only; the figure is printed here to show the spread.

## What the crossings show

- The main loop's margin at 5 mA falls to 35.2 degrees at 2.2 V, slow and hot with low passives,
  and the load step there rings (416 mV, with a 2.06 V overshoot on the up step). Low resistors
  lower the 6.4 kOhm behind the ea_out damping capacitor and the comp damping, which is the
  minor loop's damping at heavy load.
- The driver's own margin at 5 mA is under 45 degrees at four of the five crossings (39.8 degrees
  worst, slow and cold at 3.3 V); it is already 42.1 degrees at typical.
- At fast and hot 2.2 V the up step reaches 196.6 mV.
- Start-up at slow and cold 2.2 V with low passives overshoots to 2.05 V.

None of these is mended yet, and the crossings item stays in signoff/pending with them.
