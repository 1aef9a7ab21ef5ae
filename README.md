# pumreg

pumreg is a 1.8 V, 5 mA low-dropout regulator hard block on SKY130 for the analog domain of an
image sensor. It runs from 2.2 to 3.3 V and draws under 40 uA at 0.05 mA load. The supply must
move slowly. A step across the range in 1 us fails: the output rises far above 1.8 V at 0.05 mA
load and dips far below it at 5 mA. Between the error amplifier and the PMOS pass device sits a
unity-gain current-mirror driver with current-detection slew-rate enhancement (SRE), after Lee,
Mok and Leung, "Design of Low-Power Analog Drivers Based on Slew-Rate Enhancement Circuits for
CMOS Low-Dropout Regulators" (IEEE TCAS-II, 2005), Section III. Its drive devices Mp and Mn are
off at rest and fire while the driver's input pair is out of balance. In a load step the gate is
moved mainly by the up-step boost Mun and the release boost.

```
 vref (1.2 V)                                                        vin (2.2 to 3.3 V)
   |                                                                   |
 +-v-------------+  ea_out  +-----------------------+   gate   +-------v-----+
 | pumreg_ea     |--------->| pumreg_driver         |--------->| pumreg_pass |--+--> vout (1.8 V)
 | NMOS folded   |    |     | PMOS-input mirror     |<-isense--| 5 mm PMOS + |  |
 | cascode,      |    |     | amplifier, gate =     |          | sense copy  |  = 500 pF MIM
 | class-AB Cc   |    |     | ea_out + 0.36 V, SRE, |          +-------------+  |
 +--^--^-----^---+    |     | up-step and release   |<------------ vout -------+
    |  |     |      7.2 pF  | boosts                |                          |
    |  |     |  + 20 k and  +-----------------------+                          |
    |  |     |  psense triode to vin                                           |
    |  |     +-- fold_out (PMOS cascode source) <-- Cc_p 3.6 pF -----------------+
    |  +-------- comp (NMOS cascode source) <------ Cc_n 7.2 pF -----------------+
    | fb = vout / 1.5                                                          |
 +--+--------------------------------------------------------------------------+-+
 | pumreg_divider, res_high_po, three units over six                            |
 +------------------------------------------------------------------------------+
 pumreg_bias (beta multiplier with start-up) gives nb, pb, ncas, pcas to the EA and driver
```

The EA and the driver are the drawn core, laid out in Magic Tcl from the kit's device generators
(layout/). Each is signed off on its own (signoff/pumreg_ea.toml, signoff/pumreg_driver.toml:
DRC, LVS, extraction and one row), and the whole sign-off simulates both extracted.

| pumreg_ea | pumreg_driver |
|---|---|
| ![pumreg_ea layout](doc/pumreg_ea.png) | ![pumreg_driver layout](doc/pumreg_driver.png) |

Both pictures come from `make doc/pumreg_ea.png doc/pumreg_driver.png` (scripts/plot_layout.py
on the GDS that make layout writes) at commit b5dfd58.

## Results

The figures below come from one whole sign-off, `signoff run signoff/pumreg.toml` at commit
0d14200, on 8 cores (1048 s for the rows). The EA and the driver are simulated from their
extracted layouts, with their wiring capacitance. Everything else is schematic. "Typical" is
tt_2v8_27C; "worst" is over the four sign-off corners.

| Row | Limit | Typical | Worst over corners | Status |
|---|---|---|---|---|
| Regulates after start-up, 0.05 and 5 mA | at most 3 % | 0.06 % | 0.25 % (ss_2v2_70C) | met |
| Load step 0.05 to 5 mA and back, 100 ns edges | at most 180 mV | 141.0 mV | 167.4 mV (ss_2v2_70C) | met |
| Same load step without the SRE part (datasheet) | none | 270.5 mV | 312.0 mV (ss_2v2_70C) | measured |
| Supply rejection at 5 mA, 10 kHz | at least 40 dB | 44.7 dB | 43.9 dB (ss_2v2_0C) | met |
| Supply rejection at 5 mA, 1 MHz | at least 15 dB | 19.5 dB | 18.5 dB (ff_3v3_0C) | met |
| Loop phase margin at 0.05 / 0.5 / 5 mA | at least 45 deg | 66.1 / 62.1 / 57.5 deg | 52.8 deg (ss_2v2_70C, 5 mA) | met |
| Loop phase margin at 0.1 / 0.2 / 0.3 mA (project row) | at least 45 deg | 59.1 / 56.5 / 57.5 deg | 54.3 deg (ff_3v3_0C, 0.2 mA) | met |
| Driver loop phase margin at 0.05 / 0.5 / 5 mA (project row) | at least 45 deg | 69.5 / 60.2 / 48.7 deg | 48.7 deg (tt_2v8_27C, 5 mA) | met |
| Ground current at 0.05 mA | at most 40 uA | 35.1 uA | (typical only) | met |
| Output accuracy over line, load and 30 mismatch samples | at most 3 % | | 1.79 % (ss_2v2_0C, sample 7), 120 of 120 runs | met |
| Dropout, 2.1 V against 2.5 V input at 5 mA | at most 20 mV | 0.04 mV | 0.06 mV (ss_2v2_70C) | met |
| Start-up settling from a 10 us ramp | at most 50 us | 18.8 us | 30.4 us (ss_2v2_0C) | met |
| Start-up peak (project row) | at most 1.98 V | 1.80 V | 1.84 V (ff_3v3_0C) | met |
| Release peak after the load step (project row) | at most 1.98 V | 1.938 V | 1.950 V (ss_2v2_70C) | met |
| Mn turn-on from the start of the up edge (project row) | at most 60 ns | 47 ns | 57 ns (ss_2v2_70C) | met |
| Load step over 10 samples at tt and ss_2v2_70C (project row) | at most 180 mV | | 173.1 mV (ss_2v2_70C, sample 6), 20 runs | met |
| Loop phase margin at 1 / 1.5 / 2 mA (project row) | at least 45 deg | 60.8 / 60.7 / 60.3 deg | 57.4 deg (ff_3v3_0C, 2 mA) | met |
| Ground current over 30 samples (project row) | at most 40 uA | | 38.0 uA (sample 23) | met |
| SRE and boost rest current, 0.05 / 0.5 / 5 mA, 30 samples (project row) | at most 1 uA | | 0.19 uA (ff_3v3_0C, 0.05 mA, sample 1), 360 runs | met |
| Recovery to 1 % after the step (stretch) | at most 2 us | 9.3 us | 11.8 us | missed |
| Supply rejection at 1 MHz (stretch) | at least 22 dB | 19.5 dB | 18.5 dB | missed |
| Model against transistors | at most 20 % | | | no model yet |

The two planted faults of signoff/pumreg.toml are caught: an open start-up kick fails startup,
and the SRE with its sense paths cut (in the schematic and the drawing alike) fails the load
step. Both drawn cells pass DRC, LVS and their own rows alone (`make cells`), and the fault of
signoff/pumreg_ea.toml, one unit of the EA's input pair drawn on the wrong gate, fails LVS.

In the load step the up-step boost Mun switches the gate down within about 20 ns of the edge and
carries the up step. Copies of its detector charge Mn's detector node, so Mn fires 41 to 57 ns
after the start of the edge, for a short time while the gate slews. Mp does not fire on the
release, which starts at 5 mA where the driver's class-A current is large; the release boost
lifts ea_out instead. The copy without SRE (spice/generated/pumreg_nosre.spice) removes Mp, Mn,
their sensing and the up-step boost, and keeps the release boost. With that copy the step is
270.5 mV at typical, against 141.0 mV with the SRE part. The thinnest figures are Mn's turn-on
at ss_2v2_70C and the load step over mismatch there.

## Benches

Each bench in bench/ is a plain ngspice deck that prints `name = value` lines. A run whose
operating point does not regulate prints an `Error:` line and no figure, because ngspice can
settle a DC sweep of this loop on a false point without any warning. The check is the EA input,
|fb - vref|, held to 12 mV. That is 1.6 times the worst offset of 30 samples at each corner on
the first cut (7.6 mV) and well under the 30 mV of the known false point. bench/nodeset.inc is
included by every bench that starts from an operating point and holds the nodesets of nodes that
carry no DC current.

| Bench | Prints | Checked before it prints |
|---|---|---|
| loadstep | excursion_mv, up_dip_mv (largest departure on the up step), release_peak_v (highest vout after the release), recovery_us, SRE delays | output near 1.8 V |
| accuracy | err_pct, ea_input_mv, settle_shift_mv | EA input at every point of the sweep; a 20 us transient at the worst point within 5 mV of the sweep |
| dropout | shift_mv, ea_input_mv | output near 1.8 V, EA input at both points |
| stb, driver_stb | pm_deg, dc_gain_db, ea_input_mv | output near 1.8 V, EA input at the operating point |
| psrr | psrr_10k_db, psrr_1m_db, ea_input_mv | output near 1.8 V, EA input at the operating point |
| iq | ground_ua, mp_rest_ua, mn_rest_ua, mb_rest_ua, mun_rest_ua, sre_rest_ua (largest of the four), ea_input_mv | Mp, Mn, Mb and Mun found, output near 1.8 V, EA input in the settled window |

The extracted driver has its devices renumbered and split into fingers, some with drain and
source swapped, so iq and loadstep do not name Mp, Mn, Mb and Mun. bench/drive_probes.inc writes
ngspice's listing of the circuit, and scripts/probes.py finds each device in the driver instance
by its type, gate net and channel nets and sums the magnitudes of its fingers.
A device that is not found stops the run.

![Load step with and without the SRE](doc/loadstep.png)

doc/loadstep.png comes from `signoff sim signoff/pumreg.toml loadstep loadstep_nosre --corner
tt_2v8_27C` at commit 0d14200 and scripts/plot_loadstep.py. On the up step Mun pulls the gate
below its 5 mA value within about 50 ns of the edge, with Mn firing briefly beside it. The gate
rings for a few tens of nanoseconds and settles, and the output stops near 1.67 V. The deepest
point (141.0 mV down) comes about 1.5 us after the edge, in the slow sag while the EA's output
settles. Without the SRE part the output falls to 1.53 V first. The release is almost the same
with and without the SRE part, since Mp does not fire and the release boost is kept in both.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vin | supply | 2.2 to 3.3 V | Input supply, also the bulk of every PMOS |
| vss | ground | 0 V | Ground and substrate |
| vref | input | 1.2 V | Reference, from a source of about 10 kOhm |
| vout | output | 1.8 V | Regulated output, 0.05 to 5 mA, 500 pF on chip |

## Using it

We need these tools on the machine: ngspice 45, Magic, the sky130A PDK under $PDK_ROOT, Python 3
with pytest (and the klayout module in $PYTHON_EXE for the layout pictures), GNU make, and
`signoff`, the sign-off command. The last line that `signoff run` prints is
its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is listed in signoff/pending.

Two commands set up and check a fresh checkout:

```
make typ     # every bench at tt_2v8_27C through signoff sim, figures in build/typ/sim.log
make test    # measurement tests, the drawn cells, then the whole signoff run (what CI runs)
```

`make corners` runs the sign-off alone, and `CORNER=ss_2v2_0C make typ` runs the benches at
another corner. `make layout` draws both cells into build/layout, `make extract` extracts them,
and `make cells` signs each off alone. `make post CORNER=ss_2v2_70C` runs the corner benches,
load step first, at one corner; like every simulation of the sign-off it uses the extracted EA
and driver. The targets `model-check`, `datasheet` and `sweep-psrr` of the specification come
later, with the real-number model and the datasheet; they are listed in signoff/pending until
then.

`make crossings` runs the shortest bench of each block at the crossings of the ranges (slow and
cold at 3.3 V, fast and hot at 2.2 V, passives against transistors) through bench/crossings.toml.
It is kept out of signoff/ so that CI does not run it, and its results are in doc/crossings.md.

The planted faults are patches in tests/faults, applied by the sign-off to a copy: an open
start-up kick, which must fail the startup row, a cut SRE sense path (no current detection for
Mn and Mp, and the up-step boost's capacitors off the output), which must fail the load-step
row, and, in signoff/pumreg_ea.toml, one unit of the EA's input pair drawn on the wrong gate,
which must fail LVS.

## Files

| Path | Content |
|---|---|
| spice/ | One hand-written subcircuit a block, the top level pumreg.spice, and generated netlists (output capacitor, no-SRE variant) |
| bench/ | Plain ngspice testbenches, their measurement includes, and the crossings configuration |
| signoff/ | The locked limits, the sign-off configuration and the pending list |
| scripts/ | Generators of the netlists in spice/ that are not hand-written |
| tests/ | Known-answer tests of the measurements, on decks in tests/cases, and the planted faults in tests/faults |
| doc/ | Design notes, the design review table and the crossings results |
