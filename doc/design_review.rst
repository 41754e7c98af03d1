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
     - Each bias pair is driven by its own spin phase stretched at its end by an RC, planned at 30
       to 40 ns; 28 to 55 ns over the corners, listed in signoff/pending.
     - The channel bench prints ``plate_min_ma``, the lowest plate current over a spin period, and
       the phase driver bench ``bias_stretch_min_ns`` and ``bias_stretch_max_ns``.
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
   * - R12
     - The four sampling pairs served both amplifiers and were left holding the last amplifier's
       level, so each sample pulled the served amplifier towards the other's output. Path gains
       were 308.7 and 300.0 at tt (2.9%).
     - serious
     - Each amplifier has its own four sampling pairs, which sample it in every clock. The one
       integrator, its autozero and its transfer serve A and B in alternate spin periods. Over
       mismatch samples a second cause showed, the plate amplifier's common-mode sense devices
       setting its differential output conductance, and their current now reaches the folding
       nodes only through a mirror of the reference side.
     - Row ``gain_mismatch`` over the eight samples, rows ``gain`` and ``fullscale`` at every
       corner, all on the extracted amplifiers, and the plate amplifier's gain bench over four
       mismatch samples.
   * - R13
     - P2 was the AND of CLK and S1, and S1 overlaps the next clock, so P2 pulsed for about 10 ns at
       the start of every S2 clock and made a short, mistimed transfer.
     - serious
     - The phase driver gates P2 with a transfer window latch, so it cannot pulse at the start of
       any other clock.
     - Rows ``p2_pulses`` and ``p2_width`` of the phase driver bench at every corner.
   * - R14, R22, R23
     - The ripple of amplifier A in B's serve windows grew from 354 to 945 uV between 130 and 290 us
       at tt and went on growing to 1 ms. Leakage of the off hold switches is far too small to
       explain it.
     - serious
     - The held corrections were found to stay within 1 to 3 uV per 20 us. What moved was the
       amplifiers' own output offset: each sense pair closed onto terminals that the stretched
       outgoing bias pair still drove, and the glitch drove the amplifiers to their rails at every
       spin edge. Each sense drive now waits for the previous phase's bias drive to fall. The
       worst 10 us ripple window at tt fell from 233 uV to 3.6 uV.
     - bench/blocks/ripple_loop_hold.sp, bench/blocks/plate_amp_drift.sp, the windowed ripple rows
       ``ripple_a`` and ``ripple_b``, and the 1 ms drift record (``make drift``). On commit
       de02efd it stayed below 4.3 uV in every window at tt and ss_cold but reached 431 uV at
       ff, 1.98 V, 80 C. After the fixes of R25 and R26 (commit fdbb9b6) every window stays
       below 0.25 uV to 1 ms at the three corners. The findings are in doc/notes/ripple_loop.md
       and doc/notes/plate_amp.md.
   * - R15, R21
     - A 50 us average of the 200 kHz ripple hid a phase that alternates between serve periods, and
       a release with field on plate A added 75 mV to its loop-open level.
     - serious
     - The closed-loop ripple is the largest 200 kHz amplitude of the five 10 us windows of
       250-300 us, and the channel bench enables at zero field on both plates. The release with
       full-scale field moved to the startup bench, which prints the ripple left 40 us after INIT.
     - Rows ``ripple_a`` and ``ripple_b``; tests of the measurement with a tone whose sign flips
       every 10 us; ``ripple_a_left_uv`` and ``ripple_b_left_uv`` of the startup bench.
   * - R16
     - The plate current was 0.466 mA at tt against 0.5 mA, and the sensitivity follows it.
     - moderate
     - The plate sources are drawn as 50 fingers of the 8.6 um unit, so they sit in the same model
       bin as their reference, and the reference copies are long.
     - Row ``plate_bias`` on ``plate_ma`` at every corner.
   * - R17
     - The stimulus crossed two sense switches and came out 22% to 33% above the specification's
       levels.
     - moderate
     - The stimulus is steered onto the plate terminals of the active sense pair, on the plate side
       of the sense switches.
     - Row ``stimulus_level`` of the stimulus bench at every corner.
   * - R18, R20
     - A whole CI run took 63 minutes on 8 cores, about 350 CPU-minutes, and the self-test alone
       took up to 40 CPU-minutes a run.
     - serious
     - Budget of 200 CPU-minutes for a whole run. The self-test runs with trapezoidal steps on a
       comparator that regenerates cleanly under them, and starts once the output has settled.
       Parallel MIM units of the extracted amplifiers are merged. Every standard nfet is 0.18 um
       long, because the kit's 0.15 um nfet model made Newton fail at most logic edges at -40 C
       on the fast corner and tripled the cost of the ff_cold runs (doc/notes/run_time.md).
     - The CPU and wall time that ``.ci/run`` prints, recorded in the README: 136 CPU-minutes
       and 20 minutes on 8 cores for commit d53cbd3.
   * - R19
     - The stability bench rebuilt the ripple loop's switch network by hand and opened loops by
       device name, which fails once plate_amp is extracted.
     - serious
     - Loop-break links inside the blocks that stay schematic, and injection at named nets inside
       the drawn plate amplifier.
     - The five phase-margin rows at every corner, with plate_amp extracted.
   * - R24
     - The kit's res_xhigh_po is noiseless in ngspice, so the noise estimate left out about
       2.6 nV/rtHz from the summer's resistors.
     - moderate
     - The noise bench adds 4kTR of each summer resistor, with its value read from its own
       operating point, referred through the baseband gain.
     - The ``noise`` row at every corner.
   * - R25
     - INIT left each hold pair's common mode at zero, and every serve then added about 0.24 mV to
       both capacitors of each amplifier (0.37 mV at ff, 1.98 V, 80 C). The common mode returned
       only through the parasitics of the integrator inputs, with a time constant of 2.1 to 2.8 ms,
       and with mismatch in the correction transconductor its ramp became a ramping correction.
     - serious
     - Each integrator input has a common-mode capacitor that is refreshed from the output the
       autozero ties it to and joins the input in every transfer, so each serve keeps about half
       of the pair's common mode. Ccm lowered the transfer loop's speed, and the transfer left
       enough of its input step unsettled to raise the closed-loop ripple floor from 3.6 to
       20 uV at tt, so the integrator's input pair now runs at twice the current. The return
       takes 34 to 37 us at the four corners, the common mode moves by at most 1.9 uV per serve
       in 250-300 us at tt, and the floor is 12 uV at tt and 39 to 45 uV at ss_hot with the 4.5 pF
       output capacitors that the crossed corners need, above the plan's 20 uV and listed in
       ``signoff/pending`` (doc/notes/hold_common_mode.md, doc/notes/crossed_corners.md).
     - The hold_cm bench (row ``hold_cm_return``) and rows ``hold_cm_step_a`` and
       ``hold_cm_step_b`` at every corner; rows ``ripple_a_samples`` and ``ripple_b_samples`` over
       the eight tt samples; ``make drift``, which prints the common mode to 1 ms.
   * - R26
     - At ff, 1.98 V, 80 C each sense drive closed its pair as soon as the outgoing bias drive
       crossed the NOR threshold, while the 48 um bias-out switch was still on, so the sense nodes
       dipped by up to 305 mV and the OTA inputs saw up to 190 mV differential. The kick depended
       on how the simulator stepped the edge.
     - serious
     - Each sense drive waits for a 100 kOhm, 0.2 pF copy of the outgoing bias drive, 14 to 28 ns
       after it, where the terminals need about 7 ns. The kick at the OTA inputs is 0.09 to
       2.5 mV at every corner and does not change with the step limit (doc/notes/spin_edge.md).
     - The spin_edge bench, row ``spin_edge_kick`` at every corner; ``make drift``.
   * - R27
     - The plate current spread from 0.482 to 0.508 mA over the eight tt samples, both plates
       together, because the 1:50 mirror copied a one-unit reference diode.
     - moderate
     - The reference diode is ten units, each with its own nmos copy of the reference, and the
       plate sources are a 1:5 copy at the same density. The block bench gives 0.4954 to
       0.5046 mA over the eight tt seeds (doc/notes/plate_bias.md).
     - Row ``plate_bias_samples`` on ``plate_ma`` over the eight tt samples.
   * - R28
     - With one arm of plate A at 1000 Ohm times (1 + 0.02/V of its own voltage), a bench-side model
       of the junction effect, the residual offset stays at 0.3 uV, but the output carries a
       100 kHz square of 217 mV (362 uV input-referred). The plates' per-phase offsets are not
       averaged anywhere in the channel, and at zero field with mismatch the output already carries
       2 to 2.5 mV peak to peak at 100 kHz.
     - moderate
     - The datasheet states that the output must be averaged over whole spin periods and gives the
       measured figures. A spin-synchronous averaging output stage is a mode beyond the
       specification.
     - Not built yet: the datasheet's output ripple figures from named runs belong to the model and
       datasheet work, which stands in ``signoff/pending``.
   * - R29
     - STIM stays high for up to two clocks after TEST falls (4.14 us in an aborted test at tt),
       because the sequencer gates it with the synchronised TEST, so about 300 mV of stimulus
       reaches the output after the request is withdrawn.
     - moderate
     - STIM and POL are also gated by TEST itself, without the synchroniser.
     - Not built yet: the sequencer's self-checking bench, which asserts STIM and POL low whenever
       TEST is low, stands in ``signoff/pending``.
   * - R30
     - With plates of 1.3 kOhm arms at ss_hot the plate current fell to 0.4185 mA, because the
       nfet-only bias-in switches lost their overdrive with the plate top near 0.9 V and left
       the plate source 0.18 V.
     - moderate
     - Each bias-in switch is a transmission gate whose pfet half has its well on IPLATE and its
       gate driven by an inverter of the bias drive inside the matrix. The plate current is
       0.4978 mA with 1.3 kOhm arms at ss_hot, and it stays within 3% of 0.5 mA up to 1.9 kOhm
       arms at ss_hot (doc/notes/plate_bias.md).
     - ``make plate-hot``, outside CI, recorded in doc/notes/plate_bias.md; the datasheet's plate
       resistance range.
   * - R31
     - A user sampling OUTP-OUTN at one clock phase reads the deadband's 400 kHz component as
       gain error.
     - moderate
     - Ports and operation give the gain for the output averaged over whole clocks.
     - The channel bench's gain windows, whole clock periods.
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
     - signoff/plate_amp.toml (DRC, LVS and the extracted cell's gain against its schematic),
       and every row of signoff/norspin.toml, which simulates the extracted amplifiers.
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
     - ``make hall-limits``, outside CI for its 36 CPU-minutes: at ss_cold the healthy test passes
       and the open test fails with +0.09 mV and with -0.09 mV on both plates (commit 890a165,
       doc/notes/channel.md).
