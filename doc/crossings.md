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

| Bench | Block | Time at tt_2v8_27C |
|---|---|---|
| startup | bias generator and its start-up branch | 10.5 s |
| stb (six loads) | error amplifier and main loop | 8.1 s |
| driver_stb (three loads) | SRE driver | 4.6 s |
| dropout | pass device | 2.3 s |
| function | divider and the whole regulator | 11.6 s |
| iq | ground current | 4.6 s |

The load step (25 to 28 s a corner) is left out, because driver_stb is the driver's shorter bench.

## Results

All figures are on the schematic, from this command at commit aac9339, which carries the class-AB
circuit as work in progress:

```
make crossings
```

which runs `signoff sim bench/crossings.toml function iq dropout startup stb driver_stb --corner
ss_3v3_0C,ff_2v2_70C,ff_3v3_0C_rc_high,ss_2v2_70C_rc_low,ss_2v2_0C_rc_low --samples 0 -j 2
--out build/crossings`. It took 2 min 5 s on two cores, and it exits with an error because the
dropout run at ss_2v2_0C_rc_low gave no figure. A figure in bold misses its row. The phase margins
are the lowest over the loads of each row (0.05, 0.5 and 5 mA, and 1 to 2 mA for the main loop), and the lowest was at
5 mA in every case.

| Corner | function (%) | startup (us) | startup peak (V) | stb, min (deg) | driver_stb, min (deg) | dropout (mV) | ground (uA) |
|---|---|---|---|---|---|---|---|
| limit | 3 | 50 | 1.98 | 45 | 45 | 20 | 40 |
| ss_3v3_0C | **35.8** | **60** (never settles) | 1.155 | 49.4 | **42.1** | 0.031 | 28.8 |
| ff_2v2_70C | 0.014 | 43.8 | 1.800 | **40.9** | 47.3 | 0.044 | 39.8 |
| ff_3v3_0C_rc_high | **33.6** | **60** (never settles) | 1.196 | 48.6 | **42.9** | 0.015 | 30.0 |
| ss_2v2_70C_rc_low | 0.013 | 44.4 | 1.800 | **33.9** | 45.6 | 0.384 | 39.0 |
| ss_2v2_0C_rc_low | 0.198 | **53.7** | 1.796 | **43.3** | 46.1 | **void** | 35.2 |

For comparison, the same circuit at the sign-off corners gives a loop margin at 5 mA of 41.0 deg at
ss_2v2_70C and 47.0 to 51.0 deg elsewhere, a driver margin at 5 mA of 44.3 to 45.9 deg, and a
start-up that settles within 60 us only at ff_3v3_0C (48.2 us).

## What the crossings show

Every block still works at every crossing, and the SRE drive devices stay off at rest (at most
0.11 uA). Four rows are missed, and one bench gave no figure.

- Main loop margin at 5 mA falls at 2.2 V with low resistors and capacitors, to 33.9 deg at
  ss_2v2_70C_rc_low, against 41.0 deg at ss_2v2_70C. Low supply and low passives together are
  the worst case of the loop, worse than any sign-off corner.
- Driver loop margin at 5 mA is 42.1 deg at ss_3v3_0C and 42.9 deg at ff_3v3_0C_rc_high. It is
  already 44.3 deg at typical, so high supply with high passives takes a further 2 deg.
- Start-up never reaches 1.8 V within 3 % in the 60 us window with high passives at 3.3 V (the
  output is at 1.16 to 1.20 V at 60 us), and the function bench misses for the same reason, since
  its light-load window (60 to 80 us) still holds the start-up. The output is regulated by the
  5 mA window (100 to 120 us), within 0.2 %. The slow start-up is not special to the
  crossings, because it misses at three of the four sign-off corners as well.
- Dropout at ss_2v2_0C_rc_low was voided by the bench's regulation check: the DC sweep failed to
  converge at 2.1 V (gmin and source stepping both failed) and landed on a point with 48.4 mV on
  the EA input. A settled transient of the same deck, outside the bench, stepping the supply from
  2.5 to 2.1 V, holds the output at 1.7999 V with the EA input within 0.07 mV, so the pass device
  still regulates and the void is a false DC point.

Ground current is held to 40 uA at typical only, and is printed here as a check. It reaches
39.8 uA at ff_2v2_70C.
