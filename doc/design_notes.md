# pumreg design notes

These notes follow the first cut of the regulator at the typical corner (tt_2v8_27C, schematic).
Each block has its sizing reasons beside its devices in spice/; here we keep what a netlist
can't say: how the numbers were reached, and every design failure met on the way with its
cause and fix. Figures quote the run that made them.

## Loop and compensation

The loop runs vout, divider (fb = vout / 1.5), EA, ea_out, driver (gate = ea_out + 0.5 V),
pass device, vout. The pass device's transconductance spans 1.0 mS at 0.05 mA to 62 mS at 5 mA
(DC sweep of pumreg_pass at tt, vout held at 1.8 V), so with 500 pF on the output the output
pole moves from 0.3 MHz to 20 MHz with load.

Cc (5.5 pF) runs from vout to `comp`, the source of the EA's output-side NMOS cascode, not to
ea_out. Its current reaches ea_out through that cascode, which makes the compensation current
a current gain rather than a capacitive divider, and leaves ea_out with capacitance to vin
only, so that ea_out, and the gate with it, follow the supply. ea_out carries 16 pF to vin
behind 11 kOhm: the capacitor damps the minor loop through Cc, the driver and the pass device,
and the resistor gives back the phase that it costs at light load.

The values came from a grid of 27 runs (Cc 4.5, 5.6 and 7 pF; 8, 12 and 16 pF; 8, 11 and
15 kOhm) of stb and psrr at typical with ideal capacitors and the driver's SRE part removed.
The corners of that grid trade light-load against heavy-load margin through the resistor:

| Cc | C to vin | R | PM 0.05 / 0.5 / 5 mA (deg) | PSRR 10 kHz / 1 MHz (dB) |
|---|---|---|---|---|
| 5.6 pF | 16 pF | 8 kOhm | 46 / 53 / 54 | 52.6 / 15.4 |
| 5.6 pF | 16 pF | 11 kOhm | 50 / 59 / 50 | 52.6 / 16.8 |
| 5.6 pF | 16 pF | 15 kOhm | 54 / 63 / 43 | 52.7 / 18.3 |
| 5.6 pF | 8 pF | 11 kOhm | 44 / 36 / 42 | 55.3 / 25.1 |

With the kit's MIM capacitors and resistor in place, `signoff sim signoff/pumreg.toml stb
--corner tt_2v8_27C` gave 50.1, 57.8 and 50.7 degrees at 0.05, 0.5 and 5 mA.

## Load-step attempts

The load step (0.05 to 5 mA and back, 100 ns edges, at most 180 mV) is not met. Each attempt
below is a run at typical on the schematic unless it says otherwise.

| Attempt | Excursion | What limited it |
|---|---|---|
| 1. Plain Miller Cc (5.6 pF) to ea_out, first-cut driver | 444 mV | ea_out follows vout with a gain of one, and Mn did not fire at 0.05 mA |
| 1a. Plain Miller, behavioural 200 uA driver | 258 mV | the gain of one alone (the case of S1) |
| 2. Cc to the cascode source, 16 pF and 11 kOhm to vin, second-cut driver | 997 mV | after the first 100 ns the EA's 1 uA must slew the 16 pF, and on release Cc cuts the cascode off, so vout runs up to vin |
| 2a. As 2 with the SRE cut out (loadstep_nosre) | 997 mV | the same; the SRE fires (Mn on 95 ns after the edge) but the EA limits |
| 3. As 2 with dead-zone boosters from vout to ea_out (scratch, ideal biases) | 422 to 640 mV | idle current against dead zone: 100 nA of idle needs about 150 mV of vout before the booster gives tens of microamperes |
| 3a. Damping capacitor cut to 1.8 pF, ideal driver | 423 mV | the minor loop loses its margin at 5 mA |
| 4. An error booster in the EA (a second pair on fb and vref with 3 uA of tail, whose ratio detectors push or pull up to 9 uA into ea_out once the input is 25 mV off balance), Cc 7.3 pF, 18 pF behind 9.8 kOhm | 428 mV | the first 60 ns: comp follows vout until the 0.9 uA cascode has moved about 100 mV, and the driver lags ea_out by about 40 ns. The booster also drags ea_out down during start-up, and the start-up peak rose to 2.15 to 2.53 V, so it was not merged |
| 4a. As 4 with an ideal booster of limited current | 382 to 410 mV | stronger ideal boosters oscillated |
| 4b. A release booster keyed from comp (an NMOS whose gate is comp, mirrored into ea_out) | not usable | comp can sit high at DC, which gave a false operating point at 0.5 mA (vout 1.19 V), and the booster only acts once comp is about 0.3 V above its rest level |

On the release there is a second floor: once the output has overshot, its extra charge on the
500 pF can only leave through the 0.05 mA load and the divider's 5 uA, so an overshoot of
0.43 V takes about 4 us to recover. The pass current has to fall within about 20 ns of the
edge, which needs Mp to fire on a fast rise of ea_out.

Figure doc/loadstep.png (signoff sim loadstep loadstep_nosre at tt_2v8_27C) shows attempt 2:
the gate falls within 100 ns of the load edge and rings while the EA stalls, and on release the
output rises to the supply while ea_out creeps up. Attempt 4 shows that the EA side alone stops near
400 mV with this driver, because of the first 60 ns. What is left to try is a faster response
in that window: more standing current in the EA's output branch (about 15 uA of the ground-current
budget is unused), a driver whose Mn fires on the first tens of millivolts, and a booster held
off until the soft start has finished. Those change the EA, the driver and the compensation, so
they go through the design review first.

## Design failures

### Plain Miller compensation can't hold the load step or the supply rejection

The plan had Cc from vout straight to ea_out. A behavioural driver of 200 uA around the real
pass device gave a 258 mV load-step excursion, because ea_out can't follow the output's fall
with a gain above one, and the gate must fall about 0.27 V for 5 mA. With the real blocks the
same compensation gave 25.2 dB at 10 kHz and 0.5 dB at 1 MHz of supply rejection, since Cc holds
ea_out and the gate to the quiet output. Moving Cc to the cascode source raised rejection to
about 52 dB and 17 dB (no-SRE driver, typical).

### Cc to the cascode source alone oscillates

With nothing on ea_out but the driver's input, the minor loop through Cc is close to a double
integrator above gmc / Cc (about 0.6 MHz), and the phase margin read by stb was negative at all
three loads. The 16 pF and 11 kOhm from ea_out to vin fixed it, as above.

### The EA's output cascode starved in a load step

In the load step Cc draws about 56 uA from comp. The first-cut cascode (two w=4 l=2 devices)
could not carry it, comp fell below ground, and the sink's junctions took the current instead
of ea_out. The cascodes on both sides are now two w=20 l=1 devices.

### Soft start collapsed the regulator in a load step

The driver's first soft start held Mn off and cut the load-scaled tail whenever fb was below
about 0.75 vref. A load step from 0.05 to 5 mA took the output below 1.35 V, the soft start
engaged, the driver lost its drive and the output swung from -2.5 V to 2.8 V (loadstep at
typical, 4.3 V excursion).

### No DC operating point at 5 mA

With the SRE and the soft start in, ngspice's operating point at 5 mA failed through gmin and
source stepping, and the accuracy sweep fell back on a transient operating point at every
point. With the SRE part removed and the soft-start gating tied off, it converged. Not fixed
yet: the accuracy row is met, but signoff notes that its operating points came from the
transient fallback.

### Start-up misses 50 us at ss_2v2_0C

The startup bench at ss_2v2_0C (signoff run at commit 32b7d5a, waveforms written from a copy of
its deck) settles in 57.4 us. Two slow phases add up: from 10 to 40 us ea_out slews down from
vin at about 0.04 V/us into the 16 pF damping capacitor, with vout still at ground; from 40 to
60 us ea_out and the gate are already at their final values while vout climbs at about
0.09 V/us; the current through Cc and the EA's cascode was not probed, so that phase's limit
is inferred, not measured. Both phases run on the EA's own
microampere currents. Not fixed yet; the startup row is in signoff/pending. At tt_2v8_27C the
same phases take 10 to 28 us and 28 to 40 us (39.2 us).

### Error amplifier

- Gain at out = 0.45 V was only 53.6 dB with a 0.5 uA tail and w=2 l=1 cascodes, which had lost
  their output resistance with 0.25 V across them. The tail went to 1 uA and the cascodes to
  w=4 l=2 (62 to 64 dB); the later move to w=20 l=1 is above.
- Offset sigma was 5.2 mV because the fold devices carry more current than the pair. A larger
  mirror (w=8 l=8) and sinks of two stacked units brought it to 3.4 mV (30 samples at typical).

### Bias generator

- Load units ran 9 % below the core current, because the diode sits at 0.92 V and cascoded
  units at 0.3 V. The ratio K was trimmed so that a cascoded unit carries 0.5 uA.
- Single-unit reference diodes gave about 7 % sigma in the unit current. Composite diodes of
  four units, two by two, gave about 4 %.
- No always-on start-up device stays under 10 nA at ff and 3.3 V, so the start-up is a one-shot
  held by a 100 fF MIM. It does not restart a core that stops while vin stays up, which is
  listed as open.
- g5v0d10v5 models end at l = 20 um, so longer devices are stacks.

### Driver

- The 1 uA down-shift current, drawn from out, forced the pull-up to carry 1 uA more than the
  pull-down and ate the SRE threshold margin. Two pb units now feed it back into out.
- Gm at 5 mA was 0.85 mS, short of 1.5 mS. A wider input pair gave only 10 to 20 %, so the
  output mirrors went from 1:2 to 1:3.
- In the first cut Mn hardly fired at 0.05 mA. I4 took its load-scaled share straight from the
  sense diode, which follows the gate at once, while I3 came through the slower tail, Ma1, Md1
  and Md3 path, so I4 outran I3 as the gate fell. Each detector now compares a copy of Ma1
  with a copy of Ma2 (n1: I1 = 2 Ma1 against I2 = 1.5 Ma2; n2: I3 = 1.5 Ma1 against
  I4 = 2 Ma2), so the 4:3 threshold is a ratio of the active loads at every load.
- Mp turned off 85 ns late at 0.05 mA, because n1 swung to ground and a sub-microampere excess
  had to recharge it. n1 and n2 now sit on diode clamps (Mcp, Mcn) that Mp and Mn mirror 24:1,
  so the detector nodes swing about 1 V and Mp and Mn stop within a few ns.
- The first soft start re-armed on every dip (above). It is now a one-shot latch, set when fb
  first passes about 0.75 vref, with a MIM from busy to vin so it powers up unset. A first
  latch still drew 1 uA backwards through the comparator; the comparator's supply is now cut
  once the latch is set.
- The first series limits on I2 and I3 (6 units) degenerated the mirrors by 30 mV at rest; they
  are 12 units now.
- The operating point at 5 mA converges with the clamped detectors and the new soft start.
  Which of the two changes fixed it was not isolated.

## Sizing Mp and Mn

We worked equations (2) to (8) of Lee, Mok and Leung (Section III-B and III-C) with this design's
numbers: gate load C_L of about 12 pF (pass device and sense copy with vout held), a slew of
7.5 V/us (0.3 V in 40 ns), V_OL = 1.7 V and V_OH = 2.0 V at 0.05 mA, VDD = 2.8 V, overdrives
near 0.1 V, un-extracted Cp1 and Cp2 of about 40 fF, and b gm delta-V of about 1 uA at 0.05 mA
(the excess current that the detector has to move n1 or n2 with). The mobilities came from DC
sweeps of the kit's devices and are rough (120 and 40 uA/V2).

| | Mp | Mn |
|---|---|---|
| Floor, equations (5), (6) | W/L 1.6 | W/L 0.4 |
| Ceiling, equation (7) | W/L 0.2 | not worked |
| Response time, equations (2), (3), with the floor sizes | about 60 ns | similar |

The window for Mp is empty at light load: a device big enough for the slew loads n1 so much that
the detector's 1 uA excess can't turn it on within 10 % of the slewing period. That is what the
first cut showed (67 ns to slew the gate down, late turn-off). So we left the paper's direct
drive and made Mp and Mn mirrors of clamped diodes on n1 and n2: the detector nodes now see only
the small diodes (Mcp w=1 l=1, Mcn w=0.5 l=1), and the drive devices (Mp w=12 l=0.5,
Mn w=6 l=0.5) deliver 24 times the excess current, up to about 150 uA with the 6 uA limits.
With vout held at 1.8 V and the driver input stepped down 0.3 V in 10 ns at the 0.05 mA point
(typical), n2 crossed 0.7 V after 45 ns, Mn peaked at 146 uA, and the gate reached 1.66 V at
70 ns, against 1.83 V at 90 ns with the SRE cut out.

### Measurements

- Tian's combination divides by the forward side's current, which is zero where the broken
  node drives only a gate. The loop gain is now written multiplied through by that current.
- With the main loop closed, driver_stb read a loop gain of -87 dB at low frequency and a
  margin of 420 degrees, because the main loop nulls the gate below its own crossover. The
  bench now closes the main loop for the operating point only (1 GH in series, 1 F on the
  driver input).
- Where a nested loop flips the low-frequency sign, cph starts a turn high and 180 plus the
  phase read 417 degrees at 5 mA. A phase above zero is now brought down by whole turns before
  the margin is taken; a loop with its sign flipped outright still reads a negative margin
  (tests/cases/tian_positive_feedback.sp).
- The first accuracy sweep (12 input by 11 load points) took about 3 minutes a sample while the
  operating point fell back on a transient at every point. It now takes the ends and middle of
  both ranges (3 by 3), where the error is largest.
- A regulator that is off gives small load steps and no dropout shift, so those benches would
  pass a dead circuit. loadstep, psrr, stb, iq and dropout now print an Error line and no
  figure when the output is not within 3 % of 1.8 V.
