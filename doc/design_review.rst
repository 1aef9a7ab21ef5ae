pumreg design review
====================

The first plan was checked against the specification case by case, by hand calculation, and
its findings R1 to R12 were fixed in the plan before the first circuit. A second check of the
plan gave S1 to S3, which we simulated once the blocks existed. The review of the first circuit
gave C1 to C6, the review of the revised plan (class-AB loop) T1 to T6, a later stb sweep of
the drawn core L1, and scratch decks of supply steps U1. The status column says what has been
run so far; "typical" means the tt_2v8_27C corner, and "the whole sign-off" is `signoff run
signoff/pumreg.toml` with the EA and the driver extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and status
   * - R1
     - At ss_2v2_0C, 2.1 V and 5 mA the gate sits near 0.9 V, in the dead band of a
       complementary driver input.
     - blocks dropout
     - One PMOS input pair in the driver, with the gate fed back through a 0.5 V
       down-shift (res_high_po at 1 uA, bypassed by a MIM capacitor).
     - dropout and driver_phase_margin at every corner. Met at all four corners (0.07 mV and
       54 degrees at worst).
   * - R2
     - Cc closes a minor loop through the driver and the pass device near
       gm_pass / C_out. A fixed 10 uA driver puts its pole inside it.
     - blocks phase_margin
     - Driver tail and SRE references scale with a 1/100 sense copy of the pass current.
       The minor loop now runs through the EA's cascode (S1, S2) and is damped by
       16 pF behind 11 kOhm from ea_out to vin.
     - phase_margin at 0.05, 0.5 and 5 mA, function's settled windows. Met at all four corners
       (47.5 degrees at worst, ff_3v3_0C at 0.05 mA).
   * - R3
     - A loop breaker at fb leaves the minor loop closed and reads a false margin.
     - bench passes a broken circuit
     - stb breaks the loop at the driver input, where both loops pass. driver_stb breaks
       the driver's own loop at its feedback pin (outsense), which the top level ties to
       the gate.
     - stb and driver_stb decks. Built; driver_stb holds the main loop open above DC.
   * - R4
     - At 0.05 mA the output pole is 0.37 to 0.49 MHz, so a 0.3 to 1 MHz crossover
       leaves too little margin.
     - blocks phase_margin
     - gm_ea of about 10 uS against 5.5 pF of Cc. stb prints ugf_hz.
     - phase_margin. Met; stb prints 0.19 MHz at 0.05 mA, where the main loop crosses.
   * - R5
     - Single-ended conversion in a ground-referenced NMOS mirror leaves the gate
       unable to follow vin.
     - blocks psrr_10k
     - Cascoded PMOS mirror at the top of the EA, cascoded NMOS sinks below.
     - psrr_10k at every corner. Met (44.3 dB at worst, ss_2v2_70C).
   * - R6
     - At 5 mA and 1 MHz the pass device's Cgd pulls the gate toward vout.
     - blocks psrr_1m
     - Load-scaled driver transconductance, no capacitor from gate to vin.
     - psrr_1m met (19.0 dB at worst); psrr_1m_stretch missed at every corner (19.0 to 21.9 dB).
   * - R7
     - Too little sensing current makes the SRE turn on and off too slowly.
     - blocks load step
     - About 3 uA a sense branch with 4:3 thresholds. loadstep prints the on and off
       delays of Mp and Mn.
     - load_step_excursion. Missed (see S1); Mn turns on 95 ns after the load edge at typical.
   * - R8
     - Thresholds that hold only at 1.8 sigma leave a drive device on at rest while
       every output row passes.
     - bench passes a broken circuit
     - Large sense units and a project row on the rest current of Mp and Mn.
     - sre_rest_current, 30 samples at every corner (see S3). Met.
   * - R9
     - A bias branch of one Vgs, one Vsg and two saturation voltages needs 2.18 V at
       ss, 0 C.
     - risks dropout, start-up
     - One saturation voltage a branch, no cascodes in the bias core.
     - dropout and startup at ss_2v2_0C. Dropout met; startup missed at ss_2v2_0C (57.4 us),
       where the EA slews ea_out into its damping capacitor, not for lack of bias headroom.
   * - R10
     - The loop wakes with fb at zero, Mn pulls the gate down and the output overshoots
       while settle_us still passes.
     - hazard to the load
     - A soft start holds Mn off until fb nears vref. startup prints vout_peak_v.
     - startup_peak at every corner. Met (1.80 V at worst). The soft start is a one-shot latch,
       because the first version re-armed on load-step dips.
   * - R11
     - The output capacitor is about 280 MIM units, not twenty.
     - minor
     - 275 units of 30 by 30 um in spice/pumreg_cout.spice.
     - load_step_excursion at ff_3v3_0C. Missed there as everywhere (S1).
   * - R12
     - About 200 one-minute runs overrun the CI budget.
     - minor
     - Mismatch samples are DC sweeps or short transients, and .ci/run prints its time.
     - CI time. About 6.5 minutes on 8 cores.
   * - S1
     - With plain Miller Cc from vout to ea_out, ea_out can follow the output's fall
       with a gain of at most 1, so the output must fall about as far as the gate
       (0.27 V) before the pass device carries 5 mA.
     - blocks load step
     - Confirmed: with an ideal 200 uA driver the output fell 258 mV. Cc now feeds the
       source of the EA's output-side NMOS cascode, widened to carry the load-step current.
     - load_step_excursion. Still open and listed: 997 mV at typical after four recorded
       attempts in the design notes.
   * - S2
     - Cc to ea_out holds ea_out, and so the gate, to the quiet output, so supply
       rejection is about 26 dB at 10 kHz and near 0 dB at 1 MHz.
     - blocks psrr_10k, psrr_1m
     - Confirmed at typical: 25 dB and 0.5 dB with plain Miller. Fixed by the same move
       of Cc to the cascode source, with ea_out's capacitance returned to vin.
     - psrr_10k, psrr_1m. Fixed: 51.4 and 19.6 dB at typical, 44.3 and 19.0 dB at worst.
   * - S3
     - The SRE rest current is judged only at 0.05 mA, though the thresholds scale with
       load and the mirrors carry nine times more at 5 mA.
     - bench passes a broken circuit
     - The sre_rest_current row runs at 0.05, 0.5 and 5 mA with the same 30 samples at
       every corner, and iq prints Mp and Mn apart.
     - sre_rest_current. Fixed; the worst sample carries about 1e-5 uA.
   * - C1
     - Load step 997 mV at typical: Cc into the NMOS cascode with 16 pF of damping gives a
       charge gain of 0.34, and on the release the rising output cuts the cascode off.
     - blocks load step
     - Class-AB current buffer (Cc_n into comp, Cc_p into fold_out, 3.6 pF on fold_ref), an
       up-step boost and a release boost in the driver. The damping resistance falls with the
       load (see T2).
     - loadstep at four corners and the release peak row. Met in the whole sign-off at
       0d14200: 128.3 to 167.4 mV and 1.922 to 1.950 V. Over 10 mismatch samples at
       tt_2v8_27C and ss_2v2_70C the step reaches 173.1 mV, met, with the release boost on
       9 pF.
   * - C2
     - The SRE changed nothing, and a dead SRE would go unseen.
     - bench passes a broken circuit
     - Mn's turn-on row (60 ns) and the fault sre_sense_cut, which cuts every sense path of
       the SRE part, including the up-step boost's capacitors.
     - Mn fires 41 to 57 ns after the start of the up edge at 0d14200, from copies of the
       up-step detector into its detector node; the pair alone could not fire it in the
       class-AB loop. Mp does not fire on the release. Without the SRE part the step is
       270.5 mV at typical, 141.0 mV with it. The fault, patched into the schematic and the
       drawing alike, fails load_step_excursion (caught at 0d14200) and, in a scratch run at
       four corners, Mn's turn-on row. Met.
   * - C3
     - DC benches accepted false operating points (accuracy, dropout, driver_stb).
     - bench passes or fails on a wrong state
     - Every DC and AC bench checks the EA input; accuracy judges the spread of the EA input
       across its sweep and confirms its worst point with a 20 us transient; nodesets near the
       regulated point; 400 Newton iterations a point in accuracy, 200 in dropout.
     - tests/cases accuracy_false_point.sp, dropout_false_point.sp, tian_false_point.sp,
       iq_false_point.sp (all must give no figure). Built and passing. At ae09b45 the check
       voided 6 of 120 accuracy runs and 1 of 360 iq runs. Two of those were a real state,
       the release boost conducting at rest in one mismatch sample (fixed in 42736e9), and the
       rest were single points that Newton did not solve. accuracy now solves a stray point
       again as a transient from its regulated neighbour (accuracy_false_point_mended.sp,
       accuracy_unregulated_point.sp, accuracy_resolved_unsettled.sp); in the whole sign-off
       at 0d14200 all 120 runs gave a figure. Met.
   * - C4
     - Start-up 57.4 us at ss_2v2_0C, the EA slewing 16 pF on 1 uA.
     - blocks start-up
     - Class-AB loop plus a 2 uA pull on ea_out while the soft-start comparator sees fb
       more than about 0.3 V below vref; Mn and Mun are held off meanwhile. The comparator is
       not latched, since with the drawn driver the supply ramp set the latch early.
     - startup and start-up peak at four corners, and the fault startup_open. Met in the
       whole sign-off at 0d14200 (15.3 to 30.4 us, peak 1.84 V); the fault is caught.
   * - C5
     - Ground current over mismatch can exceed 40 uA while the typical row passes.
     - bench passes a broken circuit
     - Project row ground_current_mismatch, 30 samples at typical.
     - Missed at 17f8c62 (40.56 uA, 2 of 30 over). With the divider at nine units (3.3 uA)
       the whole sign-off at 0d14200 gives 30.4 to 38.0 uA over 30 samples. Met.
   * - C6
     - The driver's shift node follows the gate through its bypass, so the gate overshoots.
     - minor
     - Bypass kept at 1.8 pF; twice and half of it were run and both lowered the driver's
       margin at 5 mA (40.1 and 39.8 degrees).
     - driver_stb. The driver's margin at 5 mA was 41.4 degrees at 17f8c62; with the da1
       and da2 mirror units at w = 2 um, l = 1 um it is 48.7 degrees at worst at 0d14200. Met.
   * - T1
     - The release from 5 mA starts with the damping capacitor on ea_out, so the fast charge
       gain is about 1.8.
     - blocks load step at ss_2v2_70C
     - Release boost, off at rest, on a 9 pF MIM from vout.
     - loadstep at four corners with the release peak row; iq prints Mb's rest current under
       sre_rest_current, and Mun's beside it since 42736e9. With bth drawn local (17 fF) and
       Mbr and Mbt long and wide the release peak is 1.922 to 1.950 V at 0d14200; met.
       iq read Mb's rest current as zero until e25b769, since the probe subtracted Mb's
       swapped finger; it now sums magnitudes and reads at most 1e-4 uA over 360 runs.
   * - T2
     - The minor loop is least damped just under a damping trip.
     - bench passes a broken circuit
     - No trip: 20.5 kOhm behind the ea_out capacitor, in parallel with a PMOS triode whose
       gate is the driver's sense diode, so the resistance falls smoothly from about 17.5 kOhm
       at 0.05 mA to 5.3 kOhm at 5 mA (typical).
     - stb at 0.05, 0.1, 0.2, 0.3, 0.5, 1, 1.5, 2 and 5 mA at four corners (phase_margin,
       phase_margin_light_load and phase_margin_mid_load). Met at 0d14200: 52.8 degrees at
       worst (ss_2v2_70C, 5 mA).
   * - T3
     - Fold current scaled from the sense copy turns fold mismatch into output error.
     - blocks vout_accuracy if the lever is used
     - No fold current comes from the sense copy. The fixed fold current was doubled, which
       raised the EA offset to about 25 mV at fb in the worst of 30 samples.
     - accuracy over 30 samples at every corner, worst point confirmed by transient
       (1.79 % worst in 120 runs at 0d14200, none voided).
   * - T4
     - A whole run holds hundreds of transients.
     - minor (CI time)
     - .ci/run prints the time of the whole run.
     - The rows of the whole sign-off took 2546 s on 8 cores at 17f8c62, most of it in
       accuracy at 400 Newton iterations a point, and 1048 s at 0d14200 with 50.
       .ci/run prints its own time.
   * - T5
     - Fold sinks copied from the sense current latch the loop at the supply.
     - blocks phase_margin, hazard
     - Not used; every consumer of isense is bounded (driver tail, release boost limits).
     - startup and dropout at every corner. Met at ae09b45.
   * - T6
     - At ff_3v3_0C and 1 mA an NMOS damping switch is nearly off.
     - blocks phase_margin
     - No switch: the damping resistor and the triode beside it both return to vin.
     - stb at 1, 1.5, 2 and 5 mA at ff_3v3_0C. Met at ae09b45 (52.2 degrees at worst, 5 mA).
   * - L1
     - Main-loop margin 41.0 degrees at ff_3v3_0C and 0.2 mA, between the rows' loads.
     - blocks phase_margin
     - Damping resistance that falls with the load (T2).
     - phase_margin_light_load at 0.1, 0.2 and 0.3 mA. Met at 0d14200: 54.3 degrees at worst.
   * - U1
     - 1 us supply step across the range: vout far above 1.8 V at 0.05 mA, far below at 5 mA.
     - no row bounds it
     - None; the README says the supply must move slowly.
     - Scratch decks at 0d14200 only.
