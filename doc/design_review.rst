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
table, with the testbench or run in this project that covers it. Rows L1 to
L12 come from the review of the first landing and of the plan for the
corners and the drawn integrator. Rows V1 to V3 come from a review of the
change to the integrator's switch network (L1, L2) by a reviewer who had
no part in it, before the change landed. Rows O1 to O5 come from the
review of the plan to close the output offset, and rows M1 to M7 from a
measurement of the landed filter on a clean clone. A row that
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
     - ``notch`` bench (a tone near the notch through 1 kohm; added paths
       leave no floor to find). ``tests/test_biquad.py`` checks the transfer
       function and its DC gain.
   * - R2
     - Minimum CP and CA switches leave 20 % of the offset charge unsettled
       at 5.12 MHz, which puts 8 mV of output per mV of OTA1 offset.
     - fatal
     - The CP and CA plate switches are 3/0.13 um NMOS switches, 1.1 kohm at
       slow_cold and 1.14 V, with dummies on sn sized from the measured
       charge of each switch (L1).
     - ``balance`` bench (own row integrator_balance) at every corner and
       both speeds, on the extracted integrator.
   * - R3
     - 1 % of CA error gives 0.13 mV and 1 % of CP error 0.06 mV of output per
       mV of OTA1 offset, so single plates miss the offset budget.
     - serious
     - C1, C2, CP and the CA pair are one 50 fF unit cell. CA is derived with
       the estimated strays and the null is found by the balance bench.
     - ``balance`` bench, on the extracted integrator. The charge balance
       gives 0.17 and 0.08 mV per mV per %.
   * - R4
     - A 300 mVpp tone at fclk/91 swings v1 below the 0.15 V where the OTA
       keeps its gain.
     - serious
     - C2 is 39 units and Cb 8 units, which scales v1 down 1.4 times.
     - ``headroom`` bench (``make headroom``, slow_cold and fast_hot): both
       outputs stay 7.5 mV or more inside agnd +- 0.2 V (design notes 1.12).
   * - R5
     - With the phases held, sn has no DC path and the loop gain reads a
       false margin.
     - serious
     - The stability bench copies each integrator with its OTA loop broken
       by a Tian probe, defines the operating point with a bench-only path,
       and fails unless every OTA output is within agnd +/- 20 mV and the loop
       gain at 1 kHz is 60 dB or more. The path is 1 Mohm, not 1 Tohm,
       because the input pair's gate leakage (30 pA at tt) rails a 1 Tohm path.
     - ``stability`` bench, one deck a loop, at every corner and both
       speeds, and the integrator configuration's own stability bench on
       the extracted integrator.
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
     - The whole-filter runs preset the integrator states from the charge
       balance (design notes 2.14), fit a constant beside the free ringing
       of the design's poles in two windows of 6 cycles (2.16, 2.17), and
       fail when the windows differ by more than 0.05 mV. CPU time and
       points are printed.
     - ``model`` bench.
   * - R8
     - vout carries the notch tone between phase-2 samples, and a held step
       hides any skew between C1a and Ci.
     - serious
     - vout is read at the falling edge of the phi2 output, and the notch is
       judged from a continuous tone through 1 kohm, which corrects the
       design's response near the notch (L3).
     - ``notch`` bench.
   * - R9
     - OTA1's white noise, sampled on sn, reaches v1 with a gain of about 28,
       so the output noise is 0.4 to 0.6 mV against 200 uV.
     - serious (stretch row)
     - The estimate adds the sampled OTA noise, carried through the charge
       equations, to the kT/C of every switched plate. The charge equations
       give a gain of 50 rather than 28, and the row is printed as missed
       at 0.92 to 1.22 mV.
     - ``noise`` bench at every corner and both speeds (noise note).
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
   * - L1
     - Half-size transmission-gate dummies on sn over-cancel: +2.1 fC a
       period is left on sn (20.8 mV at the output, tt, speed 1), -0.2 to
       -0.34 fC without them.
     - fatal
     - NMOS switches on the exchange plates, two NMOS dummies on sn driven
       by the late phase p1b, p1 rising and falling 1 ns after p1e, exchange
       switches at 2 um and dummies at 0.96 um from the measured split of
       each switch (the integrator note, section 6).
     - ``injection`` bench at every corner and both speeds; ``model`` bench
       (output_offset).
   * - L2
     - The offset spreads 2.4 mV sigma (whole filter) and 4.15 mV sigma
       (integrator alone, tt, speed 0), almost all from the clock
       generator. Capacitor arrays with m= carry one unit's mismatch.
     - serious
     - No complement clock on any switch of sn or the exchange plates, and
       the dummies switch 1 ns clear of the plates' edges. One cap_cmim
       instance a unit.
     - ``model`` bench at every corner and both speeds; spread of the
       integrator alone in the integrator note, section 6.
   * - L3
     - Notch 30.5 dB at slow_cold, speed 1, and the step fit and the tone
       disagree by up to 33 dB.
     - serious
     - The tone's distance from the true notch explained the disagreement:
       the depth is now the fitted response corrected by the tone measured
       near the notch, shown on a known answer with ringing, a drift, a
       harmonic and a half-sample path (``tests/test_measure.py``).
     - ``notch`` bench at every corner and both speeds.
   * - L4
     - OTA gain 46 dB at fast_hot, quarter bias; no phase margin there.
     - serious
     - Bleed sinks, PMOS cascodes with their bulks on vdd, a tracking NMOS
       cascode bias and a driver width switched with the bias.
     - ``ota_ac`` (own row ota_gain, 70 dB) and ``stability`` at every
       corner and both speeds.
   * - L5
     - 380 to 690 CPU-s an offset run and 930 to 1,780 CPU-s a notch bench.
     - serious
     - Offset over two 8-cycle windows after one cycle, fitted beside the
       design's ringing. Notch bench of a 40-cycle step run and a 45-cycle
       tone run.
     - CPU seconds and points printed by each bench; runs in the design
       notes, section 2.9.
   * - L6
     - No operating point of the clock generator at slow_cold without a
       nodeset.
     - minor
     - Every deck that holds the clock generator gives the nodeset of the
       state with ck low.
     - ``balance`` and ``injection`` benches at slow_cold.
   * - L7
     - The analog ground window is 0.337 to 0.360 V and R4's full-scale
       transient had not run.
     - serious
     - ``make headroom``: tones of 300 mVpp at fclk/91 and fclk/106 at
       slow_cold and 1.14 V, both OTA outputs recorded.
     - ``headroom`` bench (the design notes give its run).
   * - L8
     - A fault aimed at a model-bench row reruns 36 whole-filter runs.
     - fatal (CI time)
     - The circuit fault that moves a model figure is aimed at
       phase_margin; the model figures that it moves are run outside CI.
     - CI time and its run table; ``make fault-model`` (doc/model.rst,
       section 5).
   * - L9
     - A 2.4 mV spread makes the six-sample mean of model less transistors
       err by about 1.4 mV.
     - serious
     - Spread brought under 0.35 mV sigma (L2); the model's block benches
       run with mismatch off.
     - model_offset_agreement in the ``model`` bench at every corner and
       both speeds (doc/model.rst).
   * - L10
     - LVS refuses ideal elements, and ota.sp and integrator.sp held
       wire-estimate capacitors.
     - serious
     - The drawn cells' netlists hold devices only; the wire estimate of
       OTA2's output moved to the damped integrator.
     - ``signoff extract`` and LVS of the integrator configuration.
   * - L11
     - A bench of kind analog that lists the bias fails; the extracted
       netlist has no device names to cut the loop by.
     - serious
     - The extracted stability bench lists only the integrator, includes
       the schematic bias and moves every OTA1 device on out to a net of
       its own.
     - phase_margin of the integrator configuration.
   * - L12
     - CA cannot be swept in the extracted netlist.
     - moderate
     - The balance bench measures the gain at the drawn CA at every corner
       and both speeds; the drawn CA follows from the schematic's slope.
     - ``balance`` bench on the extracted integrator.
   * - V1
     - After the switch change the CA null moved to about 127 units: -0.14
       mV/mV at 128 units (tt, speed 1).
     - serious
     - CA reset from the balance bench.
     - ``balance`` bench at every corner and both speeds.
   * - V2
     - The charge left at fast_hot, speed 0 is -0.36 fC (attempt 2); it
       depends on the OTA bias and the clock period together, and the gate
       leakage of OTA1 and the dummies accounts for at most 0.09 fC.
     - serious
     - Open; its best figure and attempts are in the design notes.
     - ``injection`` bench at fast_hot.
   * - V3
     - No row guards the injection, the balance or the rising lead of p1.
     - moderate
     - Own rows on the injection and balance benches.
     - Those rows at every corner and both speeds.
   * - O1
     - The read step (-0.4 mV at tt, speed 1, -1.0 mV at fast_hot, speed 0)
       was measured open loop with vfb at agnd. Most of it comes by vin
       (xsa1 at p2's fall, through the 1 kohm source and Ci) and by agnd,
       and the p2e edge lies inside the step.
     - serious
     - The damped output is read at four instants with vin and agnd each
       also on 1 ohm (integrator note, section 7.4). phi2 has its own
       enable gate and falls before p2e, and phase 1 is still timed from
       p2's fall (design notes 1.9).
     - ``decomposition`` bench; own row read_step on the model bench at
       every corner and both speeds; ``clkgen`` bench rows.
   * - O2
     - The damped integrator's term comes by v1 and agnd as well as the
       clock lines, and the order of xrq against xrx and xrae at p2e's fall
       follows two drivers' thresholds.
     - serious
     - The decomposition splits it by cause: its clock load is 0.01 mV,
       its agnd gates -0.6 to -1.3 mV. xrx and xrae open on p2d, a
       long-channel delay after p2e, so the order is fixed by construction.
     - ``decomposition`` bench; release_delay_ns printed by the model bench.
   * - O3
     - A one-off dummy trim at tt cannot hold +-1 mV, because the wiring
       term does not follow channel charge over the corners, and sizing with
       the 1 kohm source present also cancels the source's own term.
     - serious
     - The deletion runs found no single coupling that carries the wiring
       term (integrator note, section 7.5), so the drawing was kept. The
       dummies were sized once from the whole filter at six cases and two
       widths, fitted with the input source at 0 ohm (design notes 1.10).
     - model bench, output_offset at every corner and both speeds;
       ``injection_nulled`` bench.
   * - O4
     - The decomposition held OTA1's systematic offset inside the charge
       row, at two CA counts, and without slow_cold; at slow_cold, speed 1
       the balance gain times 3 x 2 mV is 0.8 mV.
     - serious
     - ``ota_offset`` bench at each corner and speed, and the injection
       run with OTA1's reference moved by it, at all six cases and 133
       units. The balance gain at slow_cold, speed 1 stays open.
     - ``ota_offset``, ``injection_nulled``; integrator_balance (pending).
   * - O5
     - The output's full-scale swing has no margin, and the headroom bench
       had not run at fast_hot, where the OTA's window is narrowest.
     - serious
     - ``make headroom`` runs at slow_cold and fast_hot, and the bench
       gives the OTA's gain at the swing's peaks. At fclk/91 and fclk/106,
       both speeds, both outputs stay 7.5 mV or more inside agnd +- 0.2 V
       and the OTA holds 71.7 dB or more at the peaks. The output stage is
       unchanged, so the extracted phase-margin rows stand.
     - headroom bench (outside CI, design notes 1.12); fullscale-headroom
       met.
   * - M1
     - The output offset missed 3 mV at four of six corner and speed
       cases, with a mean of -1.5 to -4.7 mV.
     - serious
     - The read step removed (O1), the release order fixed (O2), and the
       dummies on sn sized from a fit over the six cases (O3).
     - output_offset on the model bench at every corner and both speeds.
   * - M2
     - The next stage sampled vout on a transient, 0.4 to 1.0 mV after
       C1b's sample.
     - serious
     - phi2 falls before p2e (O1).
     - read_step row, within 0.1 mV at every corner and both speeds.
   * - M3
     - The full-scale output reaches agnd - 0.202 V at slow_cold.
     - serious
     - As O5.
     - As O5.
   * - M4
     - The model's notch lies 0.3 to 0.75 % below the transistors'.
     - moderate
     - The model holds OTA2's lag behind Ci and the drawn couplings, and
       no longer counts settling in the notch; the damped integrator's
       units are doubled to put the notch on fclk/75.3 (design notes 1.13,
       1.15).
     - model_notch_frequency and notch_frequency rows; model less notch
       bench within 0.15 % at every corner and speed on the drawn core
       (design notes 1.15).
   * - M5
     - ``make typical SPEED=fast`` judged supply_current_slow at speed 1
       and ended with exit 2.
     - serious
     - The supply bench runs without a forced speed, so that each supply
       row is judged at its own speed (design notes 2.15).
     - ``make typical SPEED=fast`` and ``SPEED=slow`` on a clean clone.
   * - M6
     - The short offset run's window rang by 13 mV, and its fit carried a
       0.19 mV bias at tt, speed 1.
     - moderate
     - States preset from the charge balance with the OTAs' offsets and
       the full-bias step read in a short run of the same deck (design
       notes 2.14).
     - ring_mv printed by the model bench; ``model_long`` bench at tt,
       speed 1 and fast_hot, speed 0: long less short 0.0017 and 0.0006 mV
       (design notes 2.14), and 0.0007 and 0.0011 mV on the deck of
       section 2.17.
   * - M7
     - The notch bench took the difference between the transistors and the
       design as constant across the notch, and overstated the depth (72.3
       dB reported where a tone at the reported notch read 43.3 dB).
     - serious
     - One run of two tones on the notch's flanks and free ringing after
       them, which fixes the pole; a straight line in frequency through
       the two tones' differences from the design gives the floor and its
       frequency (design notes 2.13). The depth beyond 45 dB is uncertain
       by several dB, since a drift term in the fit moves it.
     - notch_depth and notch_frequency rows; ``make notch-check``.

2 Checked without change
========================

The damped integrator's OTA offset does not reach vout (it shifts v1 by about
1.3 times its value). With the compensated integrator lossless, the OTA gain
keeps the notch zeros close enough to the unit circle for the 35 dB depth.
