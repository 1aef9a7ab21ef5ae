# pumreg design notes

These notes follow the regulator from its first cut to the class-AB loop, at the typical corner
(tt_2v8_27C, schematic) unless a figure says otherwise.
Each block has its sizing reasons beside its devices in spice/; here we keep what a netlist
can't say: how the numbers were reached, and every design failure met on the way with its
cause and fix. Figures quote the run that made them.

## Loop and compensation

The loop runs vout, divider (fb = vout / 1.5), EA, ea_out, driver (gate = ea_out + 0.36 V),
pass device, vout. The pass device's transconductance spans 1.0 mS at 0.05 mA to 62 mS at 5 mA
(DC sweep of pumreg_pass at tt, vout held at 1.8 V), so with 500 pF on the output the output
pole moves from 0.3 MHz to 20 MHz with load.

The compensation is a class-AB current buffer. Cc_n (7.2 pF) runs from vout to comp, the
source of the EA's output-side NMOS cascode, and Cc_p (3.6 pF) to fold_out, the source of the
PMOS cascode. A fall of vout pulls comp down, the NMOS cascode turns harder on and pulls ea_out
down with it, without waiting for the EA's 0.5 uA tail; a rise pushes fold_out up and the PMOS
cascode lifts ea_out. fold_ref carries a 3.6 pF capacitor to vss so that both fold branches see
the same capacitance at 10 kHz, and comp, fold_out and fold_ref each carry 1.8 pF behind
11 kOhm to damp the current buffer. ea_out carries 7.2 pF to vin behind a resistance that falls
with the load (20.5 kOhm in parallel with a PMOS triode gated from the driver's sense diode),
which damps the minor loop through Cc_n, the driver and the pass device. The fold current is
about 2 uA a side, twice the first cut's, because the cascodes' gm sets the current buffer's
pole.

The driver adds two dv/dt paths on top of its current-detection SRE. The up-step boost (5.4 pF
from vout onto a PMOS diode, its copy compared with two bias units) switches Mun on while vout
falls faster than about 0.1 V/us and pulls the gate down at once. The release boost (3.6 pF from
vout onto an NMOS diode biased from isense) lifts ea_out while vout rises fast from a heavy load.
A start-up pull of 2 uA on ea_out, held while the soft-start comparator sees fb more than about
0.3 V below vref, lets vout rise faster than the EA's tail over Cc allows.

With the kit's devices, `signoff sim signoff/pumreg.toml stb --corner tt_2v8_27C` with the EA
extracted (commit 1c55b1b) gave 59.1, 53.6 and 57.6 degrees at 0.05, 0.5 and 5 mA, and 58.2 to
61.5 degrees at 1 to 2 mA.

## Load-step attempts

The load step is 0.05 to 5 mA and back, with 100 ns edges, at most 180 mV. The first circuit
missed it by five times. Its attempts come first, and each is a run at typical on the schematic
unless it says otherwise.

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

On the first circuit the loadstep waveforms (signoff sim loadstep loadstep_nosre at
tt_2v8_27C, commit 32b7d5a) showed attempt 2: the gate fell within 100 ns of the load edge and
rang while the EA stalled, and on release the output rose to the supply while ea_out crept up. Attempt 4 shows that the EA side alone stops near
400 mV with this driver, because of the first 60 ns. What is left to try is a faster response
in that window: more standing current in the EA's output branch (about 15 uA of the ground-current
budget is unused), a driver whose Mn fires on the first tens of millivolts, and a booster held
off until the soft start has finished. Those change the EA, the driver and the compensation, so
they go through the design review first.

### Class-AB loop

The class-AB loop was sized in scratch ngspice runs of copies of the netlist with the benches'
nodesets (up-step dip, release peak and stb at 0.05, 0.5, 1, 2 and 5 mA). Each line below is one
recorded variant, with the up-step dip in mV.

| Variant | tt_2v8_27C | ss_2v2_70C | What it showed |
|---|---|---|---|
| 5. Class-AB buffer, 7.2 pF on ea_out behind a fixed 14 kOhm, Mn detector fed straight from a quarter of M1 | 294 | 714 | the ss corners saturate: at 5 mA and 2.2 V the gate needs 1.13 V, and with the 0.5 V shift ea_out had to reach 0.63 V, the floor of the EA output |
| 5a. As 5 with the shift cut to 0.36 V | 296 | 444 | ss_2v2_70C rings at about 10 MHz for 0.4 us; the minor loop has 44.6 degrees at 5 mA there |
| 5b. As 5a with Mn at a half and a quarter of its width | 310, 324 | 542, 580 | the ringing is not Mn's: it stays with a tiny Mn |
| 5c. As 5a with the fold current doubled | 244 | 490 | light-load margin rises from 52 to 67 degrees, but 5 mA falls to 40 and 29 degrees |
| 5d. As 5c with 6.4 kOhm behind the ea_out capacitor (28 kOhm, 3.2 kOhm and 1.3 kOhm also run) | 295 | 344 | 6.4 kOhm gives the best 5 mA margin (58 and 51 degrees); 28 kOhm left 21 degrees, 1.3 kOhm 33 |
| 5e. As 5d with Cc_n at 10.8 pF | 277 | 323 | the driver lags: ea_out moves 170 mV in 60 ns but the gate only 50 mV, on the class-A current of the pair's tail |
| 5f. As 5e with n2 pre-biased 30 mV closer to Mn's threshold | 270 | 319 | little gain; Mn still waits for the pair |
| 6. As 5d with the up-step boost (1.8 pF, Mun w = 4 um) | 159 | 182 | the gate moves within 20 ns; the other corners 145 to 158 mV |
| 6a. As 6 with 3.6 pF, 5.4 pF and 7.2 pF | 162.5, 157.5, not run | 181.5, 175.2, 172.0 | kept 5.4 pF; the release peak is 1.95 to 1.97 V and the margin at least 49 degrees at every corner |
| 6b. As 6a with Mun at w = 6 um or l = 0.5 um, or at w = 8 um | 161, 158 | 776, 458, 1042 | a stronger Mun rings at ss_2v2_70C against the release boost |
| 6c. As 6a with Mun driven through a diode (proportional, 4 to 16 times) | 212 to 234 | 237 to 281 | a proportional drive is too weak; Mun must switch |
| 6d. As 6a with the threshold raised to three or four units | 186, 212 | 212, 264 | the boost earns most of its gain at low rates, so the threshold stays at two units |
| 6e. As 6a with the detector diode and copy at w = 2 um l = 0.5 um | 145 | 170 | faster, but see "The up-step boost fired at rest" below |

The schematic load step then met 180 mV at all four corners (157.5 mV at tt_2v8_27C, 175 mV at
ss_2v2_70C, signoff run on commit 9b619d9), but over 10 mismatch samples at ss_2v2_70C it
reached 198 mV, and the first drawing of the driver took it to 332 mV (see "The drawn driver's
wiring slows the boosts"). With the compact drawing, the boost changes below, the EA extracted
and the driver's extracted wire loads, the whole sign-off at commit ae09b45 gave 149.97 to
177.09 mV over the four corners and a release peak of 1.950 to 1.971 V, but 155.3 to 220.5 mV
over the 10 mismatch samples at tt_2v8_27C and ss_2v2_70C, with 8 of the 10 ss_2v2_70C samples
over 180 mV.

In the loadstep waveforms at tt_2v8_27C (doc/loadstep.png, signoff sim loadstep loadstep_nosre
at commit 138f0b1) the boost pulls the gate about 140 mV below its 5 mA value within 30 ns and
the output stops at 1.67 V. The deepest point, 159 mV down, comes about 1.1 us later, in a slow
sag with the gate already flat at its 5 mA value. The nodes behind that sag (comp, the fold
branches) were not probed, so what sets it is still to be found; it is the next lever on the
up step, ahead of the boost.

### Up step under mismatch

Probes of the up step at ss_2v2_70C (scratch copies of loadstep with Mun's current, upth and
upb saved, at commit 1d5871f with the release-boost change below) show where the dip comes from:

- Mun only fires 50 to 70 ns after the start of the edge. Its detector diode Mud rests in weak
  inversion at one unit, so upb follows vout one for one until vout has fallen far enough for
  Mud's current to pass the threshold, and by then the ramp alone has taken about 125 mV off
  the 500 pF.
- While Mun holds the gate (about 200 uA for 1.1 us), the gate sits a few millivolts above its
  5 mA value, because the driver pulls it back towards ea_out plus the shift and ea_out only
  falls at about 0.18 V/us. The output sags by 65 mV in that time, and the deepest point comes
  as Mun lets go.
- In the worst sample (ss_2v2_70C sample 7) Mun switches off and on again within 0.3 us, as vout
  bounces, and the dip reaches 218 mV.

Attempts, up-step dip at tt_2v8_27C and ss_2v2_70C (scratch, EA schematic, no mismatch) and,
for the kept one, the load_step_mismatch row:

| Attempt | tt_2v8_27C | ss_2v2_70C | What it showed |
|---|---|---|---|
| 7. A second Mun on in (w = 0.5 um or 1 um beside Mun, or Mun split 1.5 + 0.5 um) | 291 to 360 | 224 to 233 | much worse, and the release peak at ss_2v2_70C rose to 2.20 V |
| 7a. Threshold at 1.5 and 1.25 units instead of 2 | 133, 119 | 154, 142 | faster, but Mun conducted at rest in mismatch: up to 2.9 uA and 347 uA over 30 samples at tt_2v8_27C, since Muc's drain voltage already puts it 1.1 to 1.2 times over Mud at rest |
| 7b. As 7a at 1.5 units with Mud and Muc at l = 2 um and 3 um (w = 8 um), and at w = 16 um l = 2 um | 158, 176, 151 | 182, 199, 175 | the longer detector is slower, and its copy ratio at rest only falls to 1.16 and 1.09 |
| 7c. Threshold at 1.75 units (Muth2 at w = 1.5 um), kept | 149 | 168 | Mun at rest at most 1.4e-4 uA over 30 samples at each corner; load_step_mismatch at ss_2v2_70C 168.1 to 208.8 mV, 2 of 10 over 180 mV (4 of 10 before) |

Muth2 at w = 1.5 um can't sit in the centroid row of w = 2 um units, so in the drawn driver it
is a single device beside that row, and the threshold is no longer common-centroid with Murest.
The schematic mismatch samples don't see gradients, so this is a loss the rows don't show.

The row stayed open at ss_2v2_70C. Sample 7 is the Mun relaxation above, and its figure moves
by 10 mV with a femtofarad on upth, so the fix has to remove the re-triggering (a Mun that
holds for a set time once fired, or an ea_out that moves with the gate), not a faster threshold.

Later runs showed that the misses of the row were no longer on the up step. The row takes the
larger of the up-step dip and the release overshoot over the 5 mA level, and in the whole
sign-off at 17f8c62 both misses at ss_2v2_70C were release overshoots: sample 2 at 188.2 mV
(1.981 V over 1.7928 V) and sample 9 at 182.5 mV, with up dips of at most 179.5 mV. The release
is in the next section.

### Release overshoot under mismatch

With Mn firing (below), loadstep over 10 samples at ss_2v2_70C and tt_2v8_27C gave 142.4 to
191.7 mV, 2 of 20 over 180 mV, both release overshoots in sample 9 (191.7 mV at ss_2v2_70C,
182.0 mV at tt_2v8_27C). Scratch copies of the two run folders at ss_2v2_70C with every drive
current saved show the same gate and ea_out in sample 9 as without mismatch up to 70 ns into
the release edge. The release boost Mb then fires about 10 to 20 ns later in the sample (0.016
against 0.53 uA at 70 ns), the gate is 62 mV lower at 100 ns, and the output rises 145 mV
instead of 119 mV in the first 100 ns. The delay comes from the boost threshold, a 1.11 ratio
of two small devices (w = 1.26 and 1.4 um, l = 3 um).

Attempts, loadstep over 10 samples at ss_2v2_70C and tt_2v8_27C on the extracted driver (each
change draws new mismatch samples, since the instance count moves):

| Attempt | Release peak without mismatch, ss_2v2_70C / tt_2v8_27C | load_step_mismatch |
|---|---|---|
| none (Mb w = 64 um, 5.4 pF) | 1.963 / 1.953 V | 191.7 mV, 2 of 20 over |
| Mb at w = 96 um | 1.966 / 1.958 V | 182.9 mV, 3 of 20 over |
| Mb at w = 48 um | 1.953 / 1.943 V | 183.9 mV, 1 of 20 over |
| Mb at w = 32 um | 1.955 / 1.944 V | 191.0 mV, 3 of 20 over |
| threshold pair Mbr and Mbt at twice the width and length | 1.980 / 1.971 V | 207.9 mV, 11 of 20 over |
| boost capacitor 9 pF (five units), Mb at w = 64 um, kept | 1.958 / 1.948 V | 174.9 mV, none over |

The larger threshold devices put more capacitance on boost and bth and slow the boost, which is
the opposite of what their matching was meant to buy. The 9 pF capacitor charges the detector
faster for the same slope, so the threshold's spread costs fewer nanoseconds. With it, loadstep,
stb, driver_stb and startup at the four sign-off corners meet what they met before (release
peak at most 1.958 V, main-loop margin 46.3 degrees at worst), iq over 30 samples at the four
corners gives at most 0.74 uA of SRE rest current (Mn at ff_3v3_0C) and 36.4 uA of ground
current at tt_2v8_27C, and the crossings ff_2v2_70C and ss_3v3_0C read 156.4 and 138.7 mV. The
drawn driver is 70 um wider (280.9 by 404.8 um), because the two new units sit in their own
column.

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
microampere currents. At tt_2v8_27C the same phases take 10 to 28 us and 28 to 40 us (39.2 us).
The class-AB loop's start-up pull fixed it (below).

### The up-step boost made the start-up overshoot

During the supply ramp the bias is not up, so the boost's threshold units carry nothing, while
the ramp pulls current through the boost capacitor. Mun held the gate at ground and vout
followed vin to 2.39 V (startup at tt_2v8_27C, start-up peak row). A device on upth gated by
the soft start's busy now holds Mun off until fb is within about 0.3 V of vref.

### Start-up took 60 us through Cc

With Mun held off during start-up, vout rose at the EA's tail over Cc_n and Cc_p, about
0.05 V/us, and took 59.5 us at tt_2v8_27C and over 60 us at ss_2v2_0C (startup, scratch runs).
The earlier class-AB variant without the boost read the same 60 us. A 2 uA pull on ea_out while
busy is set brought it to 24 us at tt and 34 us at ss_2v2_0C.

### The up-step boost fired at rest

With the detector diode and its copy at w = 2 um l = 0.5 um (variant 6e), the copy's drain sits
near vin while the diode's sits at one Vgs, and the short channel's drain-induced barrier
lowering lifted the copy above the two-unit threshold at rest. Mun then held the gate low: the
whole signoff run lost regulation in iq and loadstep samples, and supply rejection at 1 MHz fell
to 8 dB at ff_3v3_0C. The pair went back to w = 4 um l = 1 um.

### The drawn driver's wiring slows the boosts

The first drawing of pumreg_driver (signoff extract) put 165 fF of wiring on upb and 85 fF on
upth, against 5 fF and none in the schematic. With each net's extracted total put to vss in the
schematic, the load step at ss_2v2_70C rose from 177 mV to 332 mV. A bisection at ss_2v2_70C
(scratch runs, one group of nets at its extracted value at a time) found:

| Nets at their extracted wiring | Up-step dip | Release peak |
|---|---|---|
| none (the old estimates) | 177 mV | 1.963 V |
| upth alone, 11 fF | 209 mV | 1.963 V |
| upb alone, 24 fF | 178 mV | 1.963 V |
| the pair and mirror nets (in, out, tail, da1, da2, pmir, shift) | 178 mV | 1.961 V |
| n1, n2, busy, enable | 177 mV | 1.963 V |
| bth alone, 62 fF | 177 mV | 2.001 V |

The compact drawing keeps upb and upth local (25 and 11 fF). Since upth charges on the small
excess of the detector copy over its threshold, every femtofarad on it delays Mun. We shortened
Mun to w = 2 um l = 0.5 um (a quarter of the gate, the same W/L), made the unset device minimum
width, and widened the detector diode and copy to w = 8 um: 175 mV at ss_2v2_70C with the drawn
wiring. Pre-biasing upth through a diode (w = 8 and 16 um) gave 186 and 198 mV but left Mun
with 0.5 to 1.9 uA at rest, and an inverter pair between upth and Mun collapsed the output at
ss_2v2_70C, so neither was kept.

For the release, bth is the diode node of Mbp and carries Mb's gate. Attempts with bth at 62 fF
(release peak at ss_2v2_70C): 3.6 pF of boost capacitance, 2.001 V; 5.4 pF, 1.995 V; 7.2 pF,
1.992 V; 5.4 pF and a threshold of 1.2 times the rest current instead of 1.5, 1.976 V, but that
threshold fired at rest in 8 of 360 mismatch runs of iq and voided them, so it went back to 1.5.
With bth at 20 fF the peak is 1.971 V (30 fF: 1.979 V), so bth is drawn local too.

### The drawn driver's wiring undid the start-up

With the extracted driver in place of its schematic, startup read 40.0 us at tt_2v8_27C, 52.3 us
at ss_2v2_70C and over 60 us at ss_2v2_0C (against 23.3 and 31.8 us with the schematic), with
the soft start still latched. Waveforms from a copy of the ss_2v2_0C run folder showed why.
During the supply ramp nothing biases the gate, and the pass device carried vout up with vin
to 1.89 V at 9.2 us. fb passed the soft-start threshold, the latch set at about 14 us and
stopped the 2 uA start-up pull, and the EA then turned the pass device off and slewed ea_out
back down on its own current while vout fell to 0.92 V and climbed again at 0.05 V/us. In
the schematic the 67 fF wire estimate on n1 held Mp's gate low during the ramp, so Mp kept
the pass device off and vout never passed the threshold. The extraction puts about as much of
n1 to vin as to vss, so n1 rose with vin and Mp stayed off. That was a property of the
estimate and not a design feature.

The soft-start comparator is no longer latched, so busy returns whenever fb is more than
about 0.3 V below vref, and the start-up pull stays until the loop holds vout. A copy of the
same run folder with the latch device and the comparator's supply switch tied off settled in
32.5 us. With both devices removed from the schematic and the drawing (`signoff run
signoff/pumreg_driver.toml` passes DRC and LVS), startup at the four sign-off corners gave
23.2 to 33.3 us and peaks of 1.80 V, and at the five crossings 22.6 to 49.8 us (ss_3v3_0C) with
peaks up to 1.914 V (ss_2v2_0C_rc_low, 2.04 V before). At ss_3v3_0C the ramp still carries
vout to 1.78 V, the EA swings ea_out up to vin, and vout never falls far enough for busy to
return, so ea_out comes down on the EA's own current and the figure is 0.2 us inside the
limit. The comparator now draws its one bias unit at rest. A load step dips fb by about
0.1 V, a third of the threshold, so the soft start stays out of load steps, which was the
reason for the latch in the first place.

Without the latch, busy rested on the comparator's tail node, about 0.13 V, and not at ground.
Over 10 mismatch samples of loadstep at ss_2v2_70C, samples 1 and 4 gave 366 and 361 mV, with
the up-step boost switching off and on as vout bounced. A copy of sample 1's run folder with a
pull-down on busy from enable gave 175.7 mV, so the leak of the busy-gated devices at 0.13 V was
enough to slow upth, which charges on a few nanoamperes. The comparator's output is now sscmp,
and busy comes from a CMOS inverter on enable (the latch device's place in the drawing and the
supply switch's place for its PMOS), so it rests at ground. The same runs then showed false DC
points at the start of the load step (vout at 1.39 V in one sample at ss_2v2_70C, 1.55 and
2.48 V in two of ten at tt_2v8_27C), which nodesets on the gate and ea_out in the load-step
bench, and on sscmp in every bench, removed in copies of those run folders.

The plain comparator also gave the regulator a second DC state. The soft start used to cut
the load-scaled part of the driver's tail (a switch between the isense copy and the psense
diode). With a 5 mA load and busy high, the driver's fixed tail could not pull the gate down
far enough, so fb stayed low and busy stayed high: the operating points of stb, driver_stb and
psrr at 0.5 mA and above landed there (vout at -5.1 V under the bench's current-source load,
with gmin and source stepping failing) at tt_2v8_27C. The latch had hidden this, since its
nodeset held busy low. The switch now has its gate on vin, so the tail follows the pass
current during the soft start too. With the switch taken out altogether, the operating points
converged at once (55.6 degrees at 5 mA at typical, as with the latched driver), and startup
gave 15.4 to 31.0 us at the four sign-off corners and 21.1 and 22.1 us at ss_2v2_0C_rc_low and
ss_3v3_0C, with peaks of 1.84 V at most (copies of the run folders, then `signoff sim ...
--samples 0` at the four corners). But the up-step dip at ss_2v2_70C grew from 176.5 to
181.0 mV and the main-loop margin there at 5 mA fell to 44.6 degrees (45.3 with the latched
driver extracted), so the device stays in series with the copies, always on.

### The ground current over mismatch went over 40 uA

In the whole sign-off at 17f8c62 the ground current at tt_2v8_27C read 36.18 uA without
mismatch and 34.56 to 40.56 uA over 30 samples, 2 of them over 40 uA (the earlier record was
38.8 uA at worst). The soft-start comparator now keeps its bias unit at rest, which adds
about 0.4 uA, and every device added or removed in the driver moved the mismatch draws, so the
worst sample is not the same draw as before.

A scratch copy of the worst sample's iq run with each block's vss split out gave 1.95 uA in the
bias, 4.38 uA in the EA, 24.86 uA in the driver and 4.99 uA in the divider without mismatch, and
1.97, 4.29, 29.28 and 5.02 uA in sample 17. The whole excess is in the driver, and most of its
devices carry 20 to 35 % more than nominal, so the driver's tail is larger in that draw. The
pass device's sense copy carries the same 0.91 to 0.92 uA in both, which leaves the copies of
isense into the tail (units of W/L 4 at l = 1 um in weak inversion) and the fixed tail units.

The divider went from six 60 kOhm units (5 uA) to nine, three over six (3.3 uA), the value of
the block budget in the architecture. The ground current at tt_2v8_27C is then 34.12 uA, and
32.52 to 38.38 uA over 30 samples (`signoff sim signoff/pumreg.toml iq --corner tt_2v8_27C
--samples 30`). With the new divider the main-loop margin stays at 45.3 degrees at worst
(ss_2v2_70C, 5 mA), the load step at ss_2v2_70C reads 170.0 mV (168.9 mV in the whole sign-off at 17f8c62), and accuracy
at tt_2v8_27C over 30 samples is 1.80 % at worst. The driver's spread is left as it is, so the
row has 1.6 uA in hand.

### Main-loop margin and ringing at ss_2v2_70C_rc_low

At the crossing ss_2v2_70C_rc_low the main loop's margin at 5 mA was 35.6 degrees and the load
step rang (397.8 mV, release peak 1.984 V). Copies of that stb run folder with the resistor and
capacitor corners split gave 35.6 degrees with both low, 46.3 with both high, 46.2 with low
resistors and high capacitors, and 36.8 with high resistors and low capacitors. Low MIM is the
cause: every capacitor of the minor loop drops about 11 %, and the crossover moves from 10.3 to
13.7 MHz. Restoring one group at a time to its high value recovered 4.4 degrees (the 500 pF
output capacitor), 2.7 (the ea_out damping capacitor), 1.2 (the comp and fold damping), 6 (the
driver's shift bypass), and Cc cost 3. A resistor that tracks the loop therefore can't mend it.
The ringing was mostly the up-step boost: Mun fired, vout bounced to about 2.0 V, Mun let go,
the driver pulled the gate back to ea_out + 0.36 V while ea_out still sat at its light-load
level, and vout fell again at about 12 V/us, for about 3.5 us.

Three attempts in the EA (scratch copies of the run folders with the EA schematic):
1. A larger ea_out damping capacitor, 10.8 and 14.4 pF behind 4.5 kOhm: 5 mA margins of 47.5
   and 52.1 degrees at rc_low, but load steps of 237 and 303 mV at ss_2v2_70C, because ea_out
   then slews through more capacitance on the EA's microamperes.
2. A PMOS in triode as the ea_out damping resistor, gate on ea_out (load-tracking): w = 16 um
   gave 37.5 degrees at rc_low and 42.6 at 0.5 mA at typical, w = 32 um 25.2 degrees; its own
   threshold corner moves it more than the resistor corner does.
3. Stronger damping on comp and both fold nodes (9 pF behind 3.2 kOhm on comp, 3.6 pF behind
   6.4 kOhm on each fold node, 7.7 kOhm behind the ea_out capacitor), drawn and extracted:
   46.1 degrees and 322.9 mV at rc_low, every sign-off row met, but 1 MHz rejection at typical
   fell from 21.3 to 16.4 dB, the 0.05 mA margins from about 58 to 50 degrees, and the
   ff_2v2_70C release peak rose to 1.9806 V. A heavier sizing met the crossing in scratch
   (173.4 mV, 48 degrees) but left 0.05 mA margins of 37.8 to 40.6 degrees at the sign-off
   corners and a 52.1 us start-up. Neither was kept.

Mun at W/L 3 instead of 4 (next section) took the rc_low load step to 190.8 mV with the EA
unchanged, so the rest of that miss is the boost and not the loop.

With Mn firing, the 9 pF release boost and the short da1 and da2 units in the driver, the
crossing reads 39.5 degrees at 5 mA and a 172.4 mV load step without ringing (make crossings at
e25b769). With the load-tracking damping (below) it reads 40.9 degrees and 163.1 mV (make
crossings at 0d14200). The margin stays open under crossings in signoff/pending.

### The up-step boost rang at ff_2v2_70C

At ff_2v2_70C the up step read 185.1 mV. It was no slow sag: Mun and the driver's pull-up took
the gate in turn at about 25 MHz, and two mismatch samples rang to 348 mV. On one netlist, Mun
at w = 1.75 um gave 159 to 186 mV in mismatch there (still ringing a little) and w = 1.5 um (W/L
3) 161 to 176 mV, against 171 to 182 mV at ss_2v2_70C, where w = 2 um gave 170 to 198 mV. A
res_high_po source resistor under a w = 2 um Mun (l = 3.2 and 6.3 um) gave 169.7 and 171.5 mV
at ff_2v2_70C but 183.6 and 198.0 mV at ss_2v2_70C, which needs Mun's full current. Mun is
now w = 1.5 um. A threshold of two units instead of one and a half gave 321.5 mV at
ff_2v2_70C.

### A DC sweep point landed on a false point

In the accuracy bench, one point of some mismatch samples (2.2 V, 2.525 mA) failed Newton's 50
iterations and ngspice's transient fallback settled at vout = 1.10 V, and in another sample at
-3.8 V. Solving each point from the nodesets failed the same way, and a sweep with the load in
eleven steps still failed at that point. With 200 iterations a point (.option itl2) every run of
120 converged (signoff sim accuracy at the four corners, worst 1.80 % at ss_2v2_70C).

Later runs of the whole sign-off still voided 6 of 120 accuracy runs. Two of them were not false
points (next note). The others were single points of a sweep, between regulated neighbours, that
Newton did not solve in 200 iterations: at tt_2v8_27C sample 9 the point at 3.3 V and 1.535 mA
read 2.05 V. With 400 iterations a point that point and a like one at ss_2v2_0C sample 10
(2.75 V, 5 mA, 0.40 V) converge to the regulated point (scratch ngspice runs of the two run
folders). 1000 iterations did too, but made every accuracy run about three times as long, and
the whole sign-off took 30 minutes. 400 is not enough everywhere: after a 0.06 um change of one
drain perimeter (in commit 42736e9), CI voided ss_2v2_0C sample 1, where the point at 3.3 V and
3.515 mA read 2.12 V between regulated neighbours.

The log of every accuracy run shows why. Newton never solves a sweep point from the point
before it: each of the 33 points uses up its 400 iterations and is then solved from scratch by
gmin stepping. At that point of ss_2v2_0C sample 1, dynamic and true gmin stepping and source
stepping all failed, and ngspice's last fallback, the transient operating point, settled at
2.118 V. A standalone op at the same point converged to the regulated 1.797135 V, so the
outcome depends on the state that the failed Newton leaves behind, which is likely why the
iteration count moved it. Scratch runs of that sample also failed with 5000 iterations, with
1 uA load steps, with looser reltol, vntol and abstol, with rshunt=1e12, gmin=1e-10 and with
the Sparse solver, so a finer DC walk can't help. The bench now finds stray points (EA input
more than 6 mV from the value most points share), solves each of up to three again as a
transient that starts from the nearest regulated point of its row and ramps the load to the
stray point's value over 1 us, reads vout and the EA input 45 to 50 us after the ramp, and
only then judges the 12 mV spread and the worst point. A re-solved point must settle within
5 mV between the 35 to 40 us and 45 to 50 us windows. Reading 15 to 20 us after the ramp left
85 uV of the ramp's dip, enough to change sample 1's worst point. With `signoff sim
signoff/pumreg.toml accuracy --samples 30` at the four corners on the circuit of commit
42736e9, all 120 runs gave a figure, the worst 1.975 % (ss_2v2_70C sample 28), and sample 1 at
ss_2v2_0C, the only point solved again, read 0.160 %.

With the driver extracted, an accuracy run took about 140 s at ss_2v2_0C, and the whole
sign-off at 17f8c62 took 2546 s for its rows, most of it in accuracy. Since Newton solves no
point from its neighbour at any iteration count, the 400 iterations only delayed gmin stepping.
A copy of ss_2v2_0C sample 1's run folder gave the same figures (0.2124 %, spread 0.302 mV)
with 50 and 20 iterations in about 48 s, so the bench now sets 50.

### The release boost fired at rest at 3.3 V

In mismatch sample 25 at tt_2v8_27C the accuracy sweep lost regulation smoothly from 1.5 mA at
3.3 V, down to 0.45 V at 5 mA, and a 20 us transient from that point stayed there. It was not
a false point: Mb carried 0.15 to 0.63 uA into in, more than the EA's output can pull
against, and the regulator stayed stuck. The same sample voided iq at ff_3v3_0C and 5 mA. Mb's
threshold compared Mbr (w = 0.42 um, l = 1 um) with Mbt (w = 0.63 um, l = 1 um), both narrow
and short: mismatch and the drain voltage of Mbr, which grows with vin, moved the ratio at rest
from 1.5 to 0.84 in that sample. A scratch DC sweep of Mb's largest current over the load at 3.3 V
in 30 samples at tt_2v8_27C gave 0.63 uA in sample 25 and at most 2.6e-5 uA in the others; at
ss_2v2_0C the worst sample gave 0.52 uA. Mbr and Mbt now have three times the width and three times the
length (9 times the area, the same W/L), which also takes away most of the drain-voltage effect,
so the same nominal ratio of 1.5 became a slower boost (release peak 1.981 V at ss_2v2_70C
against 1.971 V). Mbt at w = 1.6 um and w = 1.4 um gave 1.973 V and 1.966 V; we kept 1.4 um
(1.11 times Mbr's W/L), for which the worst of 30 samples at each corner is 5.7e-5 uA (ss_2v2_70C)
and the iq rest-current row gives 90 of 90 runs at ff_3v3_0C, the worst 0.40 uA (Mn).

### The release boost's probe cancelled its own fingers

iq read Mb's rest current as about 1e-25 uA at every corner, far below the leakage of a
w = 64 um device. The extracted Mb is two fingers, one drawn with drain and source swapped, and
scripts/probes.py gave the swapped finger a minus sign. The kit's BSIM4 devices report id in
their own conduction frame, so both fingers read the same sign and the sum cancelled (two
fingers of 16.7 uA each read 4.7e-14 uA on the kit's models). The level-1 stand-ins of the
known-answer decks sign id by the drawn drain, which is why those tests passed. The probe now
sums the fingers' magnitudes, and a test runs two swapped fingers on the kit's models. Mb's
rest current then reads 5e-8 uA at tt_2v8_27C and 1e-8 uA at ff_3v3_0C at 0.05 mA, so the
sre_rest_current row was not hiding a real miss. Mp, Mn and Mun are single devices in the
drawing and read the same as before.

### The EA's offset tripped the regulation check

Doubling the fold current doubled the fold devices' share of the EA offset, and samples reached
19 to 25 mV on the EA input, over the 12 mV that the regulation check allowed. The accuracy
bench now judges the spread of the EA input across its sweep (12 mV), which a real offset does
not move, and iq holds the EA input to 36 mV, the 3 % limit at fb.

### The driver's own margin at 5 mA

driver_stb reads 44.3 degrees at tt_2v8_27C and 5 mA with the old wire estimates (the driver
loop alone, broken at its feedback pin), and 42.1 degrees with the drawn driver's wire loads
(whole sign-off at commit ae09b45). It was 44.3 degrees already on the first class-AB variant. Attempts: six
load-scaled tail units instead of nine gave 47.2 degrees but raised the ss_2v2_70C up-step dip to
199 mV and cut the 0.5 mA loop margin at ff_3v3_0C to 42.8 degrees; seven and eight units put the
driver loop's crossing at 125 kHz (-91 degrees); twice the shift bypass capacitor gave 40.1
degrees and half of it 39.8 degrees. The row stays open.

Scratch runs show the non-dominant poles are the output mirrors:

| Change | tt_2v8_27C, 5 mA | ss_3v3_0C, 5 mA | ss_2v2_70C up step |
|---|---|---|---|
| none | 42.4 deg | 40.0 deg | 171 mV |
| pmir mirror (xmpd, xmpu) at l = 1 um | 54.5 deg | 52.1 deg | 184.0 mV |
| da1 and da2 mirrors at l = 1 um | 47.1 deg | 45.6 deg | 179.5 mV |
| both | 60.5 deg | 59.0 deg | not run |

A faster driver fights Mun harder after the up step, so the margin needs an up-step boost that
holds once fired, or an ea_out that moves with the gate, before the mirrors can be shortened.

With Mn firing from the up-step detector (next section) the row reads 40.7 degrees at
tt_2v8_27C. The pmir mirror at l = 1 um then gives 53.2 to 55.1 degrees at 5 mA at every corner
(main loop at ss_2v2_70C and 5 mA 59.7 degrees) and at l = 1.5 um 47.4 to 49.0 degrees, but the
up dip at ss_2v2_70C rises to 185.2 and 181.7 mV (scratch, driver schematic), so neither is kept.

Once Mn fired and the release boost had 9 pF, we tried the mirrors again on the extracted
driver (`signoff sim` at the four sign-off corners, load step over 10 samples at ss_2v2_70C and
tt_2v8_27C, each change on a scratch copy of the drawing):

| Change | Driver margin, worst at 5 mA | Main-loop margin, worst | Load step, ss_2v2_70C | load_step_mismatch | 10 kHz rejection, worst |
|---|---|---|---|---|---|
| none | 40.7 deg | 46.3 deg | 169.7 mV | 174.9 mV | not run |
| pmir mirror at l = 1.5 um | 46.3 deg | 47.3 deg | 178.5 mV | not run | not run |
| as above, Mun at W/L 4 | 46.3 deg | 47.3 deg | 163.0 mV | 180.6 mV | not run |
| as above, Mb at w = 48 um | not run | not run | 159.5 mV | 180.5 mV | not run |
| as above, Mun at W/L 5 | 46.3 deg | 47.4 deg | 160.4 mV | 173.2 mV | 39.9 dB (ss_2v2_70C) |
| as above, pmir at l = 1.75 um | 43.9 deg | not run | not run | not run | 41.6 dB |
| da1 and da2 units at w = 2 um, l = 1 um (same W/L) | 48.5 deg | 47.7 deg | 163.2 mV | 168.0 mV | 43.7 dB |
| as above, a third Md6 unit, kept | 48.2 deg | 48.5 deg | 163.4 mV | 173.7 mV | 43.6 dB |

The pmir mirror's output device sets how much of vin reaches the gate at 10 kHz, so shortening
it costs rejection at ss_2v2_70C. The da1 and da2 units sit on the pull-down side, whose output
resistance does not couple vin in, and a quarter of the gate area moves their poles up about
four times. With the short units Mn rested at up to 0.94 uA over 30 samples at ff_3v3_0C,
against the 1 uA of sre_rest_current, because Md6's ratio against M1b spreads more. A third
Md6 unit (threshold M1 > 3 M2 instead of 2 M2) brings that to 0.20 uA at ff_3v3_0C and
0.07 uA at ss_2v2_70C, and Mn then turns on at 57 ns at ss_2v2_70C (60 ns row). The rest of the
kept change: startup 30.5 us at worst, 1 MHz rejection 18.2 dB at worst (ff_3v3_0C, 20.1 dB
before), ground current 37.9 uA at worst over 30 samples at tt_2v8_27C. The planted SRE fault
still fails the load step (322 to 418 mV) and Mn's turn-on at all four corners. At the crossings
every load step is 172.4 mV or less (309.1 mV at ss_2v2_70C_rc_low before), the driver margin
is 45.8 degrees or more, and only ss_2v2_70C_rc_low stays under 45 degrees of main-loop margin
at 5 mA (39.5 degrees, 34.4 before).

### Mn did not fire in the class-AB loop

In the class-AB loop the gate follows ea_out closely enough that the pair's imbalance never
reaches the detectors' 2:1 and 4:3 thresholds: sre_n_on_ns and sre_p_on_ns print their sentinel
at all four corners, and the SRE's effect on the excursion (330 mV without the SRE part, 157 mV
with it, at typical) comes from the up-step boost.

The pair alone can't fire Mn in this loop. It only passes 2:1 about 50 ns into the up edge,
just as Mun turns the pair over, and n2 (about 110 fF) then needs about 290 mV for 10 uA at
ss_2v2_70C. Attempts on scratch copies of the run folders with the driver schematic:

1. An NMOS follower from upth into n2 (drain on vin, w = 0.42 um, l = 4 or 1 um) gave Mn only
   7.3 uA, at 59 ns at tt_2v8_27C. It conducts only once upth is a threshold above n2, about
   1.5 V, when Mun has already pulled the gate, and then the pair turns over, the M2 surge into
   da2 lets Md6 pull n2 down to 0.2 V and Mn dies. The dips did not move.
2. The up-step boost also steals da2 (an NMOS from da2 to vss with its gate on upth, W/L 3), so
   that the driver stops fighting Mun. The dips rose to 403 mV at tt_2v8_27C and 274 mV at
   ss_2v2_70C, because Mun unopposed rings at about 11 MHz, and Mn fired only after 1.1 to
   2.9 us since M1b's current collapses when the pair turns over.
3. Copies of the up-step detector diode Mud source into n2 against a sink of bias units, so that
   n2 charges from the start of vout's fall (kept). One copy fired Mn at 49 to 51 ns at
   tt_2v8_27C and 59 ns at ss_2v2_70C for about 0.5 uA more at 0.05 mA. Two copies against
   1.75 units gave 45 and 53 ns but left Mn 0.29 uA at rest at tt_2v8_27C and 0.56 uA at
   ff_3v3_0C. Two copies against two units (kept) give 47 and 55 ns for 1.06 uA more.

The kept circuit pays for the copies by halving the shift current (one shift unit and one feed
unit, the shift resistors at w = 0.5 um so that the shift stays near 0.36 to 0.42 V) and the n1
ceiling and n2 floor feeds (two bias units in series, the ceiling and floor diodes at half
width). Halving Mud's rest current and the threshold instead slowed Mun (169 and 197 mV dips
against 152 and 171 mV), and dropping one fixed tail unit saved 1.2 uA but sent release peaks
in mismatch to 2.004 V. Shift resistors at w = 1 um and twice the length cost 0.6 degrees of
main-loop margin at ss_2v2_70C and 5 mA through their substrate capacitance; the narrow ones
gained 0.8 degrees.

On the extracted driver (loadstep at the four sign-off corners without mismatch) Mn now turns
on 47, 51, 55 and 39 ns after the start of the up edge at tt_2v8_27C, ss_2v2_0C, ss_2v2_70C and
ff_3v3_0C, peaks near 75 uA and stops 2 ns after the gate reaches 90 % of its swing. The up
dips fell from 149.9 to 140.1 mV at typical and from 136.7 to 127.5 mV at ff_3v3_0C. The 1 MHz
rejection at typical fell from 20.85 to 19.03 dB, almost all of it (about 1.15 dB in schematic
runs) from the halved shift current. The driver's own margin at 5 mA fell by about 0.7 degrees
at every corner (40.7 degrees at tt_2v8_27C). With the planted SRE fault, a scratch copy of the
driver fires neither Mn nor Mp at any sign-off corner and the up dips are 345 to 438 mV. Mp
still never fires on the release, which starts at 5 mA where the driver's class-A current is
large.

### The loop margin dipped between 0.1 and 0.4 mA

The locked margin row runs at 0.05, 0.5 and 5 mA and the project row at 1 to 2 mA, so no run
had looked between 0.05 and 0.5 mA. There the margin fell to 43.0 degrees at tt_2v8_27C and
41.0 degrees at ff_3v3_0C (0.2 mA), and to 40.9 degrees at ff_3v3_70C (0.25 mA). These are stb
runs with the EA and the driver extracted at commit 64aa0ee, with the crossings of process,
supply and temperature added as corners. The project row phase_margin_light_load now holds
0.1, 0.2 and 0.3 mA at every sign-off corner.

The crossover follows gm_pass: 0.49 MHz at 0.05 mA, 1.19 MHz at 0.2 mA and 2.0 MHz at 0.5 mA
(tt). The ea_out damping, 7.2 pF behind a fixed 6.9 kOhm, has its zero near 3.2 MHz. That suits
the 8 to 10 MHz crossover at 5 mA but gives little lead below 2 MHz. A larger resistor moves the
zero down, but at 5 mA it raises the loop gain above the zero and the margin there falls. We
swept stb on the schematic over eleven loads from 0.05 to 5 mA, at the four sign-off corners, the
crossings ss_3v3_0C, ff_2v2_70C, ff_2v2_0C, ff_3v3_70C, tt_2v2_70C and tt_3v3_0C, and
ss_2v2_70C_rc_low (scratch copies; a few schematic points landed on a false operating point and
gave no figure, so they are left out):

| Damping resistance | Worst, 0.1 to 0.3 mA | Worst at 5 mA | ss_2v2_70C_rc_low, 5 mA |
|---|---|---|---|
| 6.9 kOhm (l = 20 um), fixed, before | 42.0 deg | 51.5 deg | 46.2 deg |
| 13.4 kOhm (l = 40 um), fixed | 54.7 deg | 35.8 deg | 30.1 deg |
| 20.5 kOhm (l = 62 um), fixed | 63.1 deg | 22.7 deg | 17.5 deg |
| 20.5 kOhm and a triode of w = 6 um | 58.3 deg | 48.5 deg | 41.5 deg |
| 20.5 kOhm and a triode of w = 8 um | 57.1 deg | 50.8 deg | 44.7 deg |
| 20.5 kOhm and a triode of w = 10 um (kept) | 55.8 deg | 51.4 deg | 46.3 deg |

The triode is a PMOS (w = 10 um, l = 1 um) from damp to vin with its gate on psense, the
driver's sense diode. damp carries no DC current, so the triode sits at zero drain voltage and
its conductance follows the sense current: 8 uS at 0.05 mA, 22 uS at 0.2 mA, 59 uS at 1 mA and
140 uS at 5 mA (tt, operating points of the stb deck). With the 20.5 kOhm that gives 17.5, 14.1,
9.2 and 5.3 kOhm. A fixed resistor can't do both ends, and since damp sits at vin at DC, the
triode changes no DC solution.

In the whole sign-off at 0d14200 phase_margin_light_load reads 54.3 degrees at worst
(ff_3v3_0C, 0.2 mA) and every row but the model's is met. With the EA redrawn and extracted
(commit b5dfd58), the stb sweep above gives 54.2 degrees at worst
from 0.1 to 0.3 mA (ff_2v2_0C, 0.2 mA), 47.9 degrees at worst over all loads (ff_2v2_70C, 5 mA,
46.2 before) and 40.9 degrees at ss_2v2_70C_rc_low and 5 mA (39.5 before). At the four sign-off
corners without mismatch the load step is 141.0 mV at typical (145.9 before) and 167.4 mV at
ss_2v2_70C (163.4), and 173.1 mV at worst over the 10 samples of load_step_mismatch (173.7).
The copy without SRE gains most, 270.5 mV at typical against 324.5 mV. There the damping
capacitor sits behind about 17.5 kOhm instead of 6.9 kOhm when the up edge starts; we did not
probe ea_out to show how much of the gain that accounts for. Release peaks are lower at every corner, the 1 MHz rejection is 18.5 dB at worst (18.2),
recovery, start-up, dropout and ground current are the same to within 0.05 of their units, and
the driver's own margin rose by up to 0.5 degrees.

We also ran the cases that the sign-off does not, in scratch decks at tt_2v8_27C, ss_2v2_70C
and ff_3v3_0C against edd12da: load steps of 0.05 to 0.5, 0.5 to 5, 0.05 to 1 and 1 to 4 mA
with 100 ns edges, 0.05 to 5 mA with 10 us edges and 0 to 0.05 mA gave dips and overshoots
within 1.7 mV of before or lower. A supply step across the range in 1 us, the output shorted
through 1 Ohm at 1 mA and the bias knocked out for 2 us gave the same outputs within 13 mV as
before, and they fail as before.

The triode also made the iq operating point at ss_2v2_0C and 5 mA harder to find. In the whole
sign-off at b5dfd58, Newton, gmin and source stepping failed there in 14 of 30 mismatch samples
(6 of 30 on the old circuit, with other draws), and ngspice's transient fallback left samples
11 and 27 at 1.53 and 1.65 V after the bench's 20 us settle, so sre_rest_current had no value.
A nodeset on psense cured those two but left 12 samples on the fallback. iq now starts every run
from the 0.05 mA operating point and ramps its load in 1 us, and all 360 runs converge and
regulate.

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
- The first soft start re-armed on every dip (above). It became a one-shot latch, set when fb
  first passes about 0.75 vref, with a MIM from busy to vin so it powers up unset, and the
  comparator's supply cut once the latch was set. With the drawn driver the supply ramp set
  that latch before the loop was up, so the comparator is plain again (next section).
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
