pumreg design review
====================

The first plan was checked against the specification case by case, by hand calculation, and
its findings R1 to R12 were fixed in the plan before the first circuit. A second check of the
plan gave S1 to S3, which we simulated once the blocks existed. The status column says what has
been run so far; "typical" means the tt_2v8_27C corner on the schematic.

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
     - dropout and driver_phase_margin at every corner. Built; run at typical only.
   * - R2
     - Cc closes a minor loop through the driver and the pass device near
       gm_pass / C_out. A fixed 10 uA driver puts its pole inside it.
     - blocks phase_margin
     - Driver tail and SRE references scale with a 1/100 sense copy of the pass current.
       The minor loop now runs through the EA's cascode (S1, S2) and is damped by
       16 pF behind 11 kOhm from ea_out to vin.
     - phase_margin at 0.05, 0.5 and 5 mA, function's settled windows. Built.
   * - R3
     - A loop breaker at fb leaves the minor loop closed and reads a false margin.
     - bench passes a broken circuit
     - stb breaks the loop at the driver input, where both loops pass. driver_stb breaks
       the driver's own loop at its feedback pin (outsense), which the top level ties to
       the gate.
     - stb and driver_stb decks. Built.
   * - R4
     - At 0.05 mA the output pole is 0.37 to 0.49 MHz, so a 0.3 to 1 MHz crossover
       leaves too little margin.
     - blocks phase_margin
     - gm_ea of about 10 uS against 5.5 pF of Cc. stb prints ugf_hz.
     - phase_margin. Built.
   * - R5
     - Single-ended conversion in a ground-referenced NMOS mirror leaves the gate
       unable to follow vin.
     - blocks psrr_10k
     - Cascoded PMOS mirror at the top of the EA, cascoded NMOS sinks below.
     - psrr_10k at every corner. Built.
   * - R6
     - At 5 mA and 1 MHz the pass device's Cgd pulls the gate toward vout.
     - blocks psrr_1m
     - Load-scaled driver transconductance, no capacitor from gate to vin.
     - psrr_1m and psrr_1m_stretch. Built.
   * - R7
     - Too little sensing current makes the SRE turn on and off too slowly.
     - blocks load step
     - About 3 uA a sense branch with 4:3 thresholds. loadstep prints the on and off
       delays of Mp and Mn.
     - load_step_excursion. Built; the delays are printed.
   * - R8
     - Thresholds that hold only at 1.8 sigma leave a drive device on at rest while
       every output row passes.
     - bench passes a broken circuit
     - Large sense units and a project row on the rest current of Mp and Mn.
     - sre_rest_current, 30 samples at every corner (see S3). Built.
   * - R9
     - A bias branch of one Vgs, one Vsg and two saturation voltages needs 2.18 V at
       ss, 0 C.
     - risks dropout, start-up
     - One saturation voltage a branch, no cascodes in the bias core.
     - dropout and startup at ss_2v2_0C. Built.
   * - R10
     - The loop wakes with fb at zero, Mn pulls the gate down and the output overshoots
       while settle_us still passes.
     - hazard to the load
     - A soft start holds Mn off until fb nears vref. startup prints vout_peak_v.
     - startup_peak at every corner. Built.
   * - R11
     - The output capacitor is about 280 MIM units, not twenty.
     - minor
     - 275 units of 30 by 30 um in spice/pumreg_cout.spice.
     - load_step_excursion at ff_3v3_0C. Built.
   * - R12
     - About 200 one-minute runs overrun the CI budget.
     - minor
     - Mismatch samples are DC sweeps or short transients, and .ci/run prints its time.
     - CI time. Built.
   * - S1
     - With plain Miller Cc from vout to ea_out, ea_out can follow the output's fall
       with a gain of at most 1, so the output must fall about as far as the gate
       (0.27 V) before the pass device carries 5 mA.
     - blocks load step
     - Confirmed: with an ideal 200 uA driver the output fell 258 mV. Cc now feeds the
       source of the EA's output-side NMOS cascode, widened to carry the load-step current.
     - load_step_excursion. Still open.
   * - S2
     - Cc to ea_out holds ea_out, and so the gate, to the quiet output, so supply
       rejection is about 26 dB at 10 kHz and near 0 dB at 1 MHz.
     - blocks psrr_10k, psrr_1m
     - Confirmed at typical: 25 dB and 0.5 dB with plain Miller. Fixed by the same move
       of Cc to the cascode source, with ea_out's capacitance returned to vin.
     - psrr_10k, psrr_1m. Fixed at typical.
   * - S3
     - The SRE rest current is judged only at 0.05 mA, though the thresholds scale with
       load and the mirrors carry nine times more at 5 mA.
     - bench passes a broken circuit
     - The sre_rest_current row runs at 0.05, 0.5 and 5 mA with the same 30 samples at
       every corner, and iq prints Mp and Mn apart.
     - sre_rest_current. Fixed.
