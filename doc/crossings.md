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

All figures come from this command, run on the circuit, layout and benches of commit 4dffa8e
(unchanged in 2aa7e61), with the EA extracted and the driver as its schematic with its extracted
wire loads, as in the whole sign-off:

```
make crossings
```

which runs `signoff sim bench/crossings.toml function iq dropout startup stb driver_stb loadstep
--corner ss_3v3_0C,ff_2v2_70C,ff_3v3_0C_rc_high,ss_2v2_70C_rc_low,ss_2v2_0C_rc_low --samples 0
-j 2 --out build/crossings` (283 s). Every bench gave its figures. A figure in bold misses its
row. The phase margins are the lowest over the loads of each row (0.05, 0.5 and 5 mA, and 1 to
2 mA for the main loop).

| Corner | function (%) | load step (mV) | release peak (V) | startup (us) | startup peak (V) | stb, min (deg) | driver_stb, min (deg) | dropout (mV) | ground (uA) |
|---|---|---|---|---|---|---|---|---|---|
| limit | 3 | 180 | 1.98 | 50 | 1.98 | 45 | 45 | 20 | 40 |
| ss_3v3_0C | 0.165 | 147.7 | 1.944 | 23.0 | 1.80 | 55.4 | **40.0** | 0.038 | 31.2 |
| ff_2v2_70C | 0.023 | **185.1** | 1.974 | 20.4 | 1.80 | 45.8 | 46.3 | 0.045 | **43.5** |
| ff_3v3_0C_rc_high | 0.181 | 135.9 | 1.930 | 27.5 | 1.80 | 55.0 | **40.9** | 0.026 | 32.1 |
| ss_2v2_70C_rc_low | 0.026 | **397.8** | **1.984** | 34.4 | 1.80 | **35.6** | 45.2 | 0.073 | **43.2** |
| ss_2v2_0C_rc_low | 0.017 | 160.9 | 1.961 | 40.1 | **2.04** | 46.3 | 45.1 | 0.046 | 38.5 |

The ground-current row is specified at typical only; the figure is printed here to show the spread.

At commit ae09b45, before the boost changes of 4dffa8e, the same command gave 196.6 mV at
ff_2v2_70C, 416.5 mV and 1.989 V at ss_2v2_70C_rc_low, driver margins of 39.8 to 44.9 degrees
at four crossings and a 2.05 V start-up peak at ss_2v2_0C_rc_low.

## What the crossings show

- The main loop's margin at 5 mA falls to 35.6 degrees at 2.2 V, slow and hot with low passives,
  and the load step there rings (397.8 mV, with a 2.10 V overshoot on the up step). Low resistors
  lower the 6.4 kOhm behind the ea_out damping capacitor and the comp damping, which is the
  minor loop's damping at heavy load.
- The driver's own margin at 5 mA is under 45 degrees at two of the five crossings (40.0 degrees
  worst, slow and cold at 3.3 V); it is already 42.4 degrees at typical.
- At fast and hot 2.2 V the up step reaches 185.1 mV.
- Start-up at slow and cold 2.2 V with low passives overshoots to 2.04 V.

None of these is mended yet, and the crossings item stays in signoff/pending with them.
