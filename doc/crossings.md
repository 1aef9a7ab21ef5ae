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

All figures come from the command of `make crossings`, run with -j 7 instead of -j 2 on the
circuit, layout and benches of commit 17f8c62, with the EA and the driver extracted as in the
whole sign-off:

```
signoff sim bench/crossings.toml function iq dropout startup stb driver_stb loadstep \
    --corner ss_3v3_0C,ff_2v2_70C,ff_3v3_0C_rc_high,ss_2v2_70C_rc_low,ss_2v2_0C_rc_low \
    --samples 0 -j 7 --out build/crossings
```

It took 122 s. Every bench gave its figures. A figure in bold misses its row. The phase
margins are the lowest over the loads of each row (0.05, 0.5 and 5 mA, and 1 to 2 mA for the
main loop).

| Corner | function (%) | load step (mV) | release peak (V) | startup (us) | startup peak (V) | stb, min (deg) | driver_stb, min (deg) | dropout (mV) | ground (uA) |
|---|---|---|---|---|---|---|---|---|---|
| limit | 3 | 180 | 1.98 | 50 | 1.98 | 45 | 45 | 20 | 40 |
| ss_3v3_0C | 0.162 | 144.6 | 1.941 | 22.3 | 1.83 | 54.8 | **39.0** | 0.040 | 31.5 |
| ff_2v2_70C | 0.023 | 168.2 | 1.966 | 20.1 | 1.80 | **44.9** | 46.0 | 0.049 | 44.0 |
| ff_3v3_0C_rc_high | 0.178 | 135.0 | 1.917 | 22.5 | 1.80 | 54.5 | **39.9** | 0.027 | 32.4 |
| ss_2v2_70C_rc_low | 0.024 | **309.1** | 1.979 | 19.7 | 1.80 | **34.4** | **44.9** | 0.079 | 43.6 |
| ss_2v2_0C_rc_low | 0.017 | 151.9 | 1.952 | 21.2 | 1.80 | 45.3 | **44.8** | 0.048 | 38.9 |

The ground-current row is specified at typical only; the figure is printed here to show the
spread, and at 2.2 V and 70 C it is over 40 uA.

The circuit of the earlier record (driver as its schematic with its wire loads, a latched soft
start and Mun at W/L 4) gave 185.1 mV at ff_2v2_70C, 397.8 mV and a 1.984 V release peak at
ss_2v2_70C_rc_low, and a 2.04 V start-up peak at ss_2v2_0C_rc_low.

## What the crossings show

- With low MIM the minor loop's crossover moves up by about a third, and at 2.2 V, slow and
  hot, the main loop's margin at 5 mA is 34.4 degrees and the load step rings (309.1 mV).
  Three EA attempts are in the design notes ("Main-loop margin and ringing at
  ss_2v2_70C_rc_low"); none met the crossing without losing a sign-off row.
- The driver's own margin at 5 mA is under 45 degrees at four of the five crossings (39.0
  degrees worst, slow and cold at 3.3 V); it is 41.4 degrees at typical too, and the attempts
  are in the design notes ("The driver's own margin at 5 mA").
- At fast and hot 2.2 V the main loop's margin at 5 mA is 44.9 degrees.
- The up step at ff_2v2_70C (Mun at W/L 3) and the start-up peak at ss_2v2_0C_rc_low (the
  plain soft-start comparator) are mended.

The misses above stay in signoff/pending under crossings.
