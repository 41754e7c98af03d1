Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it. They worked concrete
cases through it by hand against the kit's model files and reported only the faults that they could
show. A second reading of the plan added the cases D1 to D5. Each row gives the failing case, its
severity, the fix and the test or run in this project that covers it. A row whose covering run is not
built yet says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Transfers into the served hold capacitors every clock let the correction follow the Hall
       signal inside a serve period. Path gain rose by 3% to 14% and a 10% difference in the
       transferred fraction gave up to 1.9% gain mismatch.
     - serious
     - Four sampling pairs, one per clock of the serve period, are dumped into the integrator
       together once per serve period, so the Hall terms cancel.
     - Rows ``gain`` and ``fullscale`` at every corner and ``gain_mismatch`` over the mismatch
       run, all from the channel bench with the loop closed.
   * - R2
     - Plate model sources of R_H/2 times the current difference put twice the Hall voltage on
       the sense pair, so the channel would read 1200.
     - serious
     - Sources of R_H/4 times the current difference.
     - ``tests/test_plate_model.py``: in each spin phase with no load the sense pair reads the
       Hall voltage plus the 0.5 mV offset, to 0.5%.
   * - R3
     - With the output chopper merely open in the deadband, the summer's megaohm inputs kept
       reading the floating amplifier output and the gain loss moved by about 3% over corners.
       The loop's sample also caught the chopper's turn-off charge.
     - serious
     - The chopper shorts OUTP to OUTN in the deadband. Sampling ends 10 ns before the chopper
       opens and the sign of each pair is fixed by wiring.
     - Rows ``gain`` and ``fullscale`` at every corner, ``ripple_a`` and ``ripple_b``.
   * - R4
     - One stimulus pair shared by both plates gave each plate half, so a healthy channel at the
       low gain limit failed at -40 C. A cascoded sink leaves saturation at 0.14 V.
     - serious
     - A stimulus source and sink per plate, each 1/1024 of its plate current. Each sink is a
       single long nfet in weak inversion.
     - Row ``selftest_pass`` at every corner. The selftest bench prints the delivered stimulus
       (``stim_positive_mv``, ``stim_negative_mv``, ``stim_input_uv``).
   * - R5
     - Bias drives made as the NOR of the other phases were all high in each 20 ns gap, so the
       plate source ran straight to VSS 400,000 times a second.
     - moderate
     - Each bias pair is driven by its own spin phase stretched by 30 to 40 ns.
     - The channel bench prints ``plate_min_ma``, the lowest plate current over a spin period.
   * - R6
     - After a supply ramp with EN high the sequencer saw no EN edge and never issued INIT, and
       INIT after EN could end before the bias had settled.
     - serious
     - The bias block asserts READY. The sequencer is held in reset while EN or READY is low and
       gives eight clocks of INIT after both are high.
     - Rows ``startup_enable`` and ``startup_ramp``. The startup bench prints each amplifier's
       input common mode at INIT release.
   * - R7
     - Enabling with field present leaves 50 times the Hall voltage as ripple after INIT, 80
       times what a zero-field bench exercises.
     - serious
     - The correction range covers 8 mV input-referred. The channel bench enables with +1.5 mV
       on plate A.
     - Row ``ripple_a`` at every corner.
   * - R8
     - STIM and POL stayed high after a self-test, so the channel reported -156 mV to -402 mV
       with no field.
     - serious
     - STIM and POL fall after the second strobe, and at once if TEST falls early. HOLD is
       released at the next serve-period boundary.
     - The selftest bench prints ``offset_after_mv`` after TEST falls. The sequencer's own
       self-checking bench is not built yet.
   * - R9
     - About 22 whole-channel runs of 420 us at 10 CPU-min each did not fit the CI time.
     - serious
     - The channel run ends at 360 us and is budgeted at 6 CPU-min. A 50 us slice is timed
       before the benches are fixed.
     - The recorded CPU time of one channel run and the CI wall time in the README.
   * - R10
     - The gain budget counted the deadband and finite loop gain, which are fixed one-sided
       losses, as spreads, and a Cf of two units stepped the ratio by 0.94%.
     - moderate
     - Capacitor ratio and Rf/Rin centre the gain at typical and Cf has at least five units.
     - Rows ``gain`` and ``fullscale`` at every corner.
   * - R11
     - With INIT shorting the pseudo-resistors the loop-open ripple was only the OTA offset, so
       one mismatch draw in four failed a ripple row whatever the design.
     - serious
     - INIT holds the input nodes at VCM, so the loop-open ripple is (1 + Cin/Cf) times the OTA
       offset.
     - Rows ``ripple_a`` and ``ripple_b`` with two mismatch samples at every corner.
   * - D1
     - INIT held only the OTA inputs. An open-loop amplifier with 1 mV of offset drives its output
       to a rail within INIT and Cf keeps that charge, which the 8 mV correction range cannot
       remove.
     - serious
     - INIT also shorts the two OTA outputs together ahead of the output chopper, so Cf holds no
       differential charge at release. Clamping them to VCM instead lifted VCM by 0.2 V during
       INIT. Inputs and outputs are released together at the same INIT edge.
     - Rows ``ripple_a`` and ``ripple_b`` over mismatch samples, and the startup bench.
   * - D2
     - The rows judge schematics only, so a routing capacitance in parallel with Cf that drops the
       gain by 5% would pass every row.
     - serious
     - The drawn plate amplifier gets its own configuration, which reruns the channel rows on the
       extracted amplifiers.
     - Not built yet: the layout and its configuration stand in ``signoff/pending``.
   * - D3
     - HOLD asserted on TEST at the start of S1 could cut a transfer short and freeze a wrong
       correction for the whole self-test.
     - serious
     - The sequencer asserts HOLD only at a falling CLK edge, when the transfer phase is over, and
       STIM one clock later.
     - The selftest bench at every corner. TEST arrivals at every clock of both serve periods are
       not run yet; they belong to the sequencer bench, which stands in ``signoff/pending``.
   * - D4
     - A self-test requested soon after enable froze unsettled corrections and could fail a
       healthy channel.
     - serious
     - The sequencer keeps a request pending until 64 clocks (16 serve periods, eight serves of
       each amplifier) after INIT ends.
     - Not run yet: TEST before READY belongs to the sequencer bench, which stands in
       ``signoff/pending``.
   * - D5
     - The plates stay biased in self-test, so a rail current adds its Hall voltage to the
       stimulus. With 20% of full scale at -40 C the negative strobe sees +24 mV and a healthy
       channel fails.
     - serious
     - The datasheet states that the Hall voltage must stay within 0.09 mV of zero during a
       self-test.
     - Not run yet: the selftest bench at both limits of that condition stands in
       ``signoff/pending``.
