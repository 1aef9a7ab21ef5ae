# pumreg

pumreg is a 1.8 V, 5 mA low-dropout regulator hard block on SKY130 for the analog domain of an
image sensor. It runs from 2.2 to 3.3 V and draws under 40 uA at 0.05 mA load. Between the error
amplifier and the PMOS pass device sits a unity-gain current-mirror driver with current-detection
slew-rate enhancement (SRE), after Lee, Mok and Leung, "Design of Low-Power Analog Drivers Based
on Slew-Rate Enhancement Circuits for CMOS Low-Dropout Regulators" (IEEE TCAS-II, 2005),
Section III. Its drive devices Mp and Mn are off at rest and move the gate at hundreds of
microamperes while the driver's input pair is out of balance.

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
    |  |     |    + 6.4 k   +-----------------------+                          |
    |  |     |     to vin                                                      |
    |  |     +-- fold_out (PMOS cascode source) <-- Cc_p 3.6 pF -----------------+
    |  +-------- comp (NMOS cascode source) <------ Cc_n 7.2 pF -----------------+
    | fb = vout / 1.5                                                          |
 +--+--------------------------------------------------------------------------+-+
 | pumreg_divider, res_high_po, two units over four                             |
 +------------------------------------------------------------------------------+
 pumreg_bias (beta multiplier with start-up) gives nb, pb, ncas, pcas to the EA and driver
```

The EA and the driver are the drawn core, laid out in Magic Tcl from the kit's device generators
(layout/). Each is signed off on its own (signoff/pumreg_ea.toml, signoff/pumreg_driver.toml:
DRC, LVS, extraction and one row), and the whole sign-off simulates the extracted EA.

| pumreg_ea | pumreg_driver |
|---|---|
| ![pumreg_ea layout](doc/pumreg_ea.png) | ![pumreg_driver layout](doc/pumreg_driver.png) |

## Results

All figures are on the schematic (nothing is drawn or extracted yet), from two runs of the
design at commit 8d1e664: `make typ` (`signoff sim` of every bench at tt_2v8_27C) for the
typical column, and `signoff run signoff/pumreg.toml` (four corners, 30 mismatch samples
where a row has them) for the worst case. The specification marks several rows "extracted";
those are met or missed here on the schematic only.

| Row | Limit | Typical | Worst over corners | Status |
|---|---|---|---|---|
| Regulates after start-up, 0.05 and 5 mA | at most 3 % | 0.002 % | 0.47 % (ss_2v2_0C) | met |
| Load step 0.05 to 5 mA and back, 100 ns edges | at most 180 mV | 997 mV | 1489 mV (ff_3v3_0C) | missed |
| Same load step without the SRE (datasheet) | none | 997 mV | 1347 mV | measured |
| Supply rejection at 5 mA, 10 kHz | at least 40 dB | 51.4 dB | 44.3 dB (ss_2v2_70C) | met |
| Supply rejection at 5 mA, 1 MHz | at least 15 dB | 19.6 dB | 19.0 dB (ff_3v3_0C) | met |
| Loop phase margin at 0.05 / 0.5 / 5 mA | at least 45 deg | 49.3 / 58.8 / 51.5 deg | 47.5 deg (ff_3v3_0C, 0.05 mA) | met |
| Driver loop phase margin at 0.05 / 0.5 / 5 mA | at least 45 deg | 69.9 / 65.1 / 54.1 deg | 54.1 deg (tt_2v8_27C, 5 mA) | met |
| Ground current at 0.05 mA | at most 40 uA | 25.4 uA | (typical only) | met |
| Output accuracy over line, load and 30 mismatch samples | at most 3 % | 0.63 % | 0.64 % (ss_2v2_70C), 2 runs void | missed |
| Dropout, 2.1 V against 2.5 V input at 5 mA | at most 20 mV | 0.02 mV | 0.07 mV (ss_2v2_70C) | met |
| Start-up settling from a 10 us ramp | at most 50 us | 39.2 us | 57.4 us (ss_2v2_0C) | missed |
| Start-up peak (project row) | at most 1.98 V | 1.80 V | 1.80 V | met |
| Release peak after the load step (project row) | at most 1.98 V | 2.80 V | 3.29 V (ff_3v3_0C) | missed |
| Mn turn-on from the start of the up edge (project row) | at most 60 ns | 95 ns | 107 ns (ss_2v2_70C) | missed |
| Load step over 10 samples at tt and ss_2v2_70C (project row) | at most 180 mV | 1005 mV | 1005 mV (tt_2v8_27C) | missed |
| Loop phase margin at 1 / 1.5 / 2 mA (project row) | at least 45 deg | 57.8 / 57.2 / 56.3 deg | 53.1 deg (ff_3v3_0C, 2 mA) | met |
| Ground current over 30 samples (project row) | at most 40 uA | 26.9 uA | (typical only) | met |
| SRE rest current, 0.05 / 0.5 / 5 mA, 30 samples (project row) | at most 1 uA | 1e-5 uA | 1e-5 uA | met |
| Recovery to 1 % after the step (stretch) | at most 2 us | 20 us | 20 us | missed |
| Supply rejection at 1 MHz (stretch) | at least 22 dB | 19.6 dB | 19.0 dB | missed |
| Model against transistors | at most 20 % | | | no model yet |

In the load step the SRE fires (Mn turns on 95 ns after the rising load edge at typical), but
the error amplifier's own 1 uA limits both edges, so the SRE's effect does not show in the
excursion yet. In the loadstep waveforms of the CI run at commit 32b7d5a, at typical, the
output dips to 1.22 V 0.74 us after the rising edge and climbs to 2.80 V, the supply, after the
falling edge, so the release sets the 997 mV. doc/loadstep.png has both waveforms, and
doc/design_notes.md the analysis and the attempts so far.

Every DC and AC bench now checks that its operating point regulates, and accuracy confirms its
worst point with a settled transient (see Benches). On the first cut this voids 2 of the 120
accuracy runs: at ff_3v3_0C one sweep point holds 30.2 mV on the EA input, and at ss_2v2_0C the
transient at 2.2 V and 5 mA settles 13.9 mV above the sweep. The 2.50 % reported before was that
ff_3v3_0C point. The other 118 runs give at most 0.64 %. The project rows added with the benches,
and these accuracy figures, come from `signoff sim` runs on the first cut at the corners of each
row, not from a whole `signoff run`. The iq bench reads the release boost Mb, which the first cut
lacks, so it fails until the class-AB driver lands; the ground-current figures above were taken
before Mb was added to the bench.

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
| iq | ground_ua, mp_rest_ua, mn_rest_ua, mb_rest_ua, sre_rest_ua (largest of the three), ea_input_mv | Mp, Mn and Mb present, output near 1.8 V, EA input in the settled window |

![Load step with and without the SRE](doc/loadstep.png)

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
and `make cells` signs each off alone. The targets `post`, `model-check`, `datasheet` and
`sweep-psrr` of the specification come later, with the real-number model and the datasheet;
they are listed in signoff/pending until then.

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
