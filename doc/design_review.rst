.. ----------------------------------------------------------------------
.. design_review.rst   review findings against the architecture
.. ----------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The architecture was reviewed before design work by reviewers who had only
the requirements and the plan, each working concrete cases through it.
Their findings and the fix taken for each are given in the following
table, with the testbench or run in this project that covers it. A row that
says "pending" names a testbench that exists but whose figure is not yet met
or not yet measured at every corner, as listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C1a delayed and non-inverting beside the unswitched Ci adds the two
       notch paths (+11 dB at fclk/75.3), so there is no notch.
     - fatal
     - C1a is inverting and non-delayed with the phasing of C1b. Cb stays
       non-inverting and delayed, and the DC gain is -1.
     - ``notch`` bench (DC gain sign and magnitude, depth from the step fit
       and from a tone). ``tests/test_biquad.py`` checks the transfer
       function.
   * - R2
     - Minimum CP and CA switches leave 20 % of the offset charge unsettled
       at 5.12 MHz, which puts 8 mV of output per mV of OTA1 offset.
     - fatal
     - The CP and CA plate switches are 4/0.13 um transmission gates, 820 ohm
       at slow_cold and 1.14 V, with half-size dummies on sn.
     - ``balance`` bench at tt (output offset per volt of OTA1 offset). The
       other corners and speed 0 are not run yet.
   * - R3
     - 1 % of CA error gives 0.13 mV and 1 % of CP error 0.06 mV of output per
       mV of OTA1 offset, so single plates miss the offset budget.
     - serious
     - C1, C2, CP and the CA pair are one 50 fF unit cell. CA is derived with
       the estimated strays and the null is found by the balance bench.
     - ``balance`` bench. The model gives 0.17 and 0.08 mV per mV per %.
       The drawn and extracted integrator is not built yet.
   * - R4
     - A 300 mVpp tone at fclk/91 swings v1 below the 0.15 V where the OTA
       keeps its gain.
     - serious
     - C2 is 39 units and Cb 8 units, which scales v1 down 1.4 times.
     - Full-scale transient at slow_cold: not built yet (pending).
   * - R5
     - With the phases held, sn has no DC path and the loop gain reads a
       false margin.
     - serious
     - The stability bench copies each integrator with its OTA loop broken
       by a Tian probe, defines the operating point with a bench-only path,
       and fails unless every OTA output is within agnd +/- 20 mV and the loop
       gain at 1 kHz is 60 dB or more. The path is 1 Mohm, not 1 Tohm,
       because the input pair's gate leakage (30 pA at tt) rails a 1 Tohm path.
     - ``stability`` bench, one deck a loop (pending at fast_hot speed 0,
       where the loop gain at 1 kHz is 54.4 dB).
   * - R6
     - A start-up judged against its own final current passes a bias stuck at
       zero.
     - serious
     - Start-up is judged against the absolute design current of each corner,
       with ramps of 1 us, 10 us and 1 ms and one that pauses at 0.6 V. Every
       whole-filter bench fails when the bias is off its design value by more
       than 20 % at its end.
     - ``startup`` bench and the planted fault ``no_startup.patch``.
   * - R7
     - The loop rings down over 86 cycles, so an average over cycles 50 to 150
       misstates the offset by 0.78 mV.
     - serious
     - The whole-filter runs preset the integrator states to agnd, fit a
       constant beside the free ringing of the design's poles in two windows,
       and fail when the windows differ by more than 0.05 mV. CPU time and
       points are printed.
     - ``model`` bench.
   * - R8
     - vout carries the notch tone between phase-2 samples, and a held step
       hides any skew between C1a and Ci.
     - serious
     - vout is read at the falling edge of the phi2 output, and the notch is
       judged from a step fit and from a continuous tone.
     - ``notch`` bench.
   * - R9
     - OTA1's white noise, sampled on sn, reaches v1 with a gain of about 28,
       so the output noise is 0.4 to 0.6 mV against 200 uV.
     - serious (stretch row)
     - None yet.
     - Noise bench: not built yet (pending).
   * - R10
     - The stated unit counts put the notch at fclk/74.98.
     - minor
     - C1a = C1b = 2, C2 = 39, D = 83, Cb = 8, Ce = 2 and Ci = 59 units.
     - ``tests/test_biquad.py`` (notch -0.04 %, poles +0.13 %, Q 2.94).
   * - S1
     - The next stage samples vout on phi2, a buffered copy of phase 2. If
       phi2 falls more than 2 ns after phase 2, phase 1 has already moved
       vout and the notch seen there is about 25 dB.
     - serious
     - The clock generator takes its non-overlap feedback from the buffered
       phi2, so phase 1 cannot start before phi2 has fallen. phi2 drives up
       to 200 fF. Every whole-filter bench loads phi2 with 200 fF and reads
       vout at its falling edge.
     - ``notch`` bench, and the clock generator's own bench (gap from phi2
       falling to phase 1 rising, 1.7 to 2.1 ns over the corners).

2 Checked without change
========================

The damped integrator's OTA offset does not reach vout (it shifts v1 by about
1.3 times its value). With the compensated integrator lossless, the OTA gain
keeps the notch zeros close enough to the unit circle for the 35 dB depth.
