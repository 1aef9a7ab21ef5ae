# pumreg

pumreg is a 1.8 V, 5 mA low-dropout regulator hard block on SKY130 for the analog domain of an
image sensor. It runs from 2.2 to 3.3 V and draws under 40 uA at 0.05 mA load. Between the error
amplifier and the PMOS pass device sits a unity-gain current-mirror driver with current-detection
slew-rate enhancement (SRE), after Lee, Mok and Leung, "Design of Low-Power Analog Drivers Based
on Slew-Rate Enhancement Circuits for CMOS Low-Dropout Regulators" (IEEE TCAS-II, 2005),
Section III. Its drive devices Mp and Mn are off at rest and move the gate at hundreds of
microamperes while the driver's input pair is out of balance.

```
 vref (1.2 V)                                                      vin (2.2 to 3.3 V)
   |                                                                 |
 +-v------------+  ea_out  +---------------------+   gate   +--------v----+
 | pumreg_ea    |--------->| pumreg_driver       |--------->| pumreg_pass |--+--> vout (1.8 V)
 | NMOS folded  |    |     | PMOS-input mirror   |<-isense--| 5 mm PMOS + |  |
 | cascode      |    |     | amplifier, gate =   |          | 1/100 copy  |  = 500 pF MIM
 +--^------^----+    |     | ea_out + 0.5 V, SRE |          +-------------+  |
    |      |        16 pF  +---------------------+                           |
    |      |       + 11 k to vin                                             |
    |      +-- comp (EA cascode source) <-- Cc 5.5 pF ---------------------------+
    | fb = vout / 1.5                                                        |
 +--+------------------------------------------------------------------------+-+
 | pumreg_divider, res_high_po, two units over four                           |
 +----------------------------------------------------------------------------+
 pumreg_bias (beta multiplier with start-up) gives nb, pb, ncas, pcas to the EA and driver
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vin | supply | 2.2 to 3.3 V | Input supply, also the bulk of every PMOS |
| vss | ground | 0 V | Ground and substrate |
| vref | input | 1.2 V | Reference, from a source of about 10 kOhm |
| vout | output | 1.8 V | Regulated output, 0.05 to 5 mA, 500 pF on chip |

## Using it

We need these tools on the machine: ngspice 45, the sky130A PDK under $PDK_ROOT, Python 3 with
pytest, GNU make, and `signoff`, the sign-off command. The last line that `signoff run` prints is
its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is listed in signoff/pending.

Two commands set up and check a fresh checkout:

```
make typ     # every bench at tt_2v8_27C through signoff sim, figures in build/typ/sim.log
make test    # measurement tests, then the whole signoff run at every corner (what CI runs)
```

`make corners` runs the sign-off alone, and `CORNER=ss_2v2_0C make typ` runs the benches at
another corner. The targets `layout`, `extract`, `post`, `model-check`, `datasheet` and
`sweep-psrr` of the specification come later, with the drawn core, the real-number model and
the datasheet; they are listed in signoff/pending until then.

## Files

| Path | Content |
|---|---|
| spice/ | One hand-written subcircuit a block, the top level pumreg.spice, and generated netlists (output capacitor, no-SRE variant) |
| bench/ | Plain ngspice testbenches and their measurement includes |
| signoff/ | The locked limits, the sign-off configuration and the pending list |
| scripts/ | Generators of the netlists in spice/ that are not hand-written |
| tests/ | Known-answer tests of the measurements, on decks in tests/cases |
| doc/ | Design notes and the design review table |
