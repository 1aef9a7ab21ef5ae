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

All figures come from the command of `make crossings`, run with -j 8 instead of -j 2 on the
circuit, layout and benches of commit 0d14200, with the EA and the driver extracted as in the
whole sign-off:

```
signoff sim bench/crossings.toml function iq dropout startup stb driver_stb loadstep \
    --corner ss_3v3_0C,ff_2v2_70C,ff_3v3_0C_rc_high,ss_2v2_70C_rc_low,ss_2v2_0C_rc_low \
    --samples 0 -j 8 --out build/crossings
```

It took 100 s. Every bench gave its figures. A figure in bold misses its row. The phase
margins are the lowest over the loads of each row (0.05, 0.5 and 5 mA, and 0.1 to 0.3 mA and
1 to 2 mA for the main loop).

| Corner | function (%) | load step (mV) | release peak (V) | Mn on (ns) | startup (us) | startup peak (V) | stb, min (deg) | driver_stb, min (deg) | dropout (mV) | ground (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | 3 | 180 | 1.98 | 60 | 50 | 1.98 | 45 | 45 | 20 | 40 |
| ss_3v3_0C | 0.167 | 132.3 | 1.929 | 49 | 21.5 | 1.83 | 58.9 | 46.3 | 0.040 | 30.7 |
| ff_2v2_70C | 0.025 | 151.7 | 1.942 | 47 | 20.0 | 1.80 | 47.9 | 53.0 | 0.053 | 42.6 |
| ff_3v3_0C_rc_high | 0.185 | 129.7 | 1.904 | 49 | 22.0 | 1.80 | 57.6 | 47.0 | 0.028 | 31.9 |
| ss_2v2_70C_rc_low | 0.025 | 163.1 | 1.963 | 47 | 19.4 | 1.80 | **40.9** | 52.1 | 0.082 | 42.0 |
| ss_2v2_0C_rc_low | 0.018 | 136.0 | 1.936 | 45 | 20.9 | 1.80 | 48.7 | 53.0 | 0.049 | 37.2 |

The ground-current row is specified at typical only; the figure is printed here to show the
spread, and at 2.2 V and 70 C it is over 40 uA.

At commit 17f8c62, before the shorter da1 and da2 mirror units, the 9 pF release boost and Mn's
firing from the up-step detector, the same command gave 309.1 mV and 34.4 degrees at
ss_2v2_70C_rc_low, 44.9 degrees of main-loop margin at ff_2v2_70C, and driver margins of 39.0 to
44.9 degrees at four of the five crossings.

## What the crossings show

- With low MIM the minor loop's crossover moves up by about a third, and at 2.2 V, slow and
  hot, the main loop's margin at 5 mA is 40.9 degrees. The load step there no longer rings
  (163.1 mV). Three EA attempts are in the design notes ("Main-loop margin and ringing at
  ss_2v2_70C_rc_low"); none met the crossing without losing a sign-off row.
- Every other figure meets its row at the five crossings, Mn's turn-on included.

The miss above stays in signoff/pending under crossings.
