.. ----------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------

============
Design notes
============

Each failure met during the design is listed with its cause and its fix.
An entry whose fix is still open says so, and its row stands in
``signoff/pending``.

1 Circuits
==========

1.1 Signal switches at minimum length
-------------------------------------

A first cut of the signal switches at L = 0.13 um reached 32 kohm at 0.55 V
and slow_cold, with 14 mV of overdrive. The cause is the reverse short-channel
effect of the sg13_lv NMOS, whose threshold at slow_cold falls from 0.514 V at
0.13 um to 0.364 V at 0.5 um. The signal switches (C1 plate A, Cb, Ce) were
moved to L = 0.5 um, which gives 0.161 V of overdrive at agnd + 0.2 V.

1.2 Cb plate-B switch
---------------------

A 0.3 um switch on the shared B plate of Cb and Ce took 39 ns to settle
against a 30 ns target. Its width was scaled with the capacitance to 1.2 um.

1.3 OTA gain at fast_hot and quarter bias
-----------------------------------------

The NMOS of this kit reaches an intrinsic gain of only 20 to 30, and about 15
at 0.15 V of drain voltage. A plain mirror load gave about 67 dB open loop at
tt, so the first stage got a cascoded NMOS mirror and PMOS cascodes above the
pair. That design reached only 52 to 60 dB of open-loop gain at fast_hot
(66.9 dB at agnd and full bias, 54.5 dB at quarter bias). The operating points
showed three causes:

1. The first-stage output out1 is the gate of the output driver, 0.2 to 0.29 V
   at fast_hot, while the cascoded mirror needs about 0.13 V on each device
   there. The NMOS cascodes were left 0.02 V at quarter bias and 0.13 V at
   full bias.
2. The cascode bias was one strong-inversion diode on an unswitched unit. Its
   overdrive grows when hot, so vcas was highest, relative to the mirror, at
   fast_hot, and it did not follow the current at quarter bias.
3. The driver ran four times less dense at quarter bias, which dropped out1 by
   another 0.09 V at fast_hot.

The OTA was changed as follows, keeping its ports and supply current:

1. Bleed sinks (NMOS copies of the 4 um bias unit on vbn) take about 60 % of
   each pair current at p1 and p2, so the NMOS load carries less current at the
   same drain voltage and its output resistance rises about 2.5 times. The
   stacked half unit stays on and two units per side switch with full.
2. The PMOS cascodes have their bulks on vdd, which lifts p1 and p2 by 0.09 to
   0.13 V. The pair keeps 0.18 V or more.
3. The diode side of the mirror lost its cascode, and the output-side cascode
   is 48/2 um. vcas comes from two weak-inversion diodes in series on one unit
   and reads 0.28, 0.42 and 0.55 V at fast_hot, tt and slow_cold.
4. The driver is 96/0.5 um, of which three quarters are switched off at
   quarter bias, so out1 is the same at both biases.

The device count rose from 31 to 39. Note that the quarter-bias mirror keeps
its cascode bias at the full-bias current, so s4 sits up to 0.05 V above d1 at
fast_hot and the two sides of the mirror differ by about 7 % there. This is a
systematic input offset of a few millivolts, which the CA pair cancels for OTA1.

The results from the schematic are given in the following table. Gain is the
open-loop DC gain at agnd − 0.2 V, agnd and agnd + 0.2 V at the output
(ota_ac, lowest of the three). Before is the previous design in the same
open-loop test deck, run before the bench was extended. UGF is the highest
crossover of the held loops (the integrator in the gap, where the OTA is
least loaded), and the margin is that of the worst held loop (stability
bench). Supply current is one OTA with the bias (ota_ac). Each figure was printed by
``signoff sim signoff/bakquad.toml BENCH --corner CORNER --at speed=S
--samples 0 -j 2``.

============ ===== ========= =========== ========== ============ =========
Corner       Speed Gain (dB) Before (dB) UGF (MHz)  Worst margin Idd (µA)
============ ===== ========= =========== ========== ============ =========
tt           1     80.5      69.3        24.6       69.1°        216
tt           0     81.1      73.5        10.5       66.2°        66
slow_cold    1     84.5      74.7        20.6       71.7°        150
slow_cold    0     86.7      79.3        8.5        67.1°        46
fast_hot     1     70.8      59.6        28.1       66.8°        312
fast_hot     0     71.7      52.2        12.8       63.6°        95
============ ===== ========= =========== ========== ============ =========

The phase margin of each held loop is given in the following table, in
degrees (stability bench, schematic). Every loop's gain at 1 kHz is 74.7 dB
or more, against the 60 dB that the bench asks of its operating point.

============ ===== ========== ========== ========== ======= ======= =======
Corner       Speed Integrator Integrator Integrator Damped  Damped  Damped
                   φ1         φ2         gap        φ1      φ2      gap
============ ===== ========== ========== ========== ======= ======= =======
tt           1     72.3       73.7       69.1       76.0    75.4    75.6
tt           0     68.3       66.2       66.8       69.1    68.4    68.8
slow_cold    1     74.8       76.3       71.7       77.8    76.9    77.2
slow_cold    0     70.4       67.1       69.6       71.1    70.2    70.6
fast_hot     1     70.3       70.1       66.8       74.2    73.7    73.9
fast_hot     0     66.2       63.6       63.6       66.9    66.2    66.5
============ ===== ========== ========== ========== ======= ======= =======

The lowest gain is at fast_hot with the output at agnd − 0.2 V, where the
driver has 0.15 V across it and gives only about 18 dB. The margin there is
0.8 dB at full bias. Raising the driver width further lowers out1 and costs
more first-stage gain than it adds. The integrator gap loop takes the
transient operating point at every corner (op_fallback 1), as before.

1.4 Clock generator operating point at slow_cold
------------------------------------------------

The operating point of the clock generator failed at ss and -20 C, with every
node NaN after gmin and source stepping. Its testbench gives a nodeset for the
ck-low state of the phases.

1.5 Notch moved by the unswitched Ci
------------------------------------

Because Ci is unswitched while Ce damps vout only in phase 1, the input also
acts on vout at the end of phase 1, half a clock period before each sample.
The charge equations then hold a term Ci (Ce / D) (1 - z^-1/2) (1 - z^-1)
beside the sampled-data numerator. For a continuous input the model puts the
notch at fclk/75.78 (-0.63 %) with a depth of 67 dB, where the sampled-data
transfer function alone gives fclk/75.33. The notch bench measures the
continuous-input notch. The unit counts are not changed yet.

1.6 Output offset
-----------------

The whole filter showed an output offset of 19.9 to 24.3 mV (schematic,
model bench) against 3 mV, and the undamped integrator alone left the same
charge on sn each period: +2.3 to +3.1 fC over the corners and speeds
(``injection`` bench, ``build/runs/inj_a0``), 1 mV of output for each
0.1 fC. Widening each switch by 25 % in turn gave each one's share. The
half-size transmission-gate dummies on sn gave +1.2 fC each: a dummy takes
its charge while q and o2 are off sn, where all of it stays on C2, and
gives it back while they are on sn, where CP takes 0.77 of it away, so it
leaves 0.77 of its channel charge on C2 each period instead of cancelling.
Each dummy also switched on the complement of the early phase, within tens
of picoseconds of its own switch, so the clock generator's mismatch moved
the charge: 4.15 mV sigma over six seeds at tt and speed 0.

The figures of the three attempts, from the injection bench on the
integrator alone (schematic, no mismatch unless stated), are given in the
following table as output offset (Q/C1b) in mV.

==============================  ===========  ===========  ===========  ============
Attempt                         tt 0 / 1     slow_cold    fast_hot     sigma, tt 0
                                             0 / 1        0 / 1        (6 seeds)
==============================  ===========  ===========  ===========  ============
Before (TG dummies on sn)       30.8 / 25.1  28.2 / 23.0  29.4 / 25.1  4.15
1 Dummies removed               6.4 / 1.6    5.8 / 1.4    4.5 / 0.6    3.5
2 NMOS plates, p1b dummies      -0.9 / -0.7  0.3 / 0.2    -3.5 / -1.9  0.32
3 2 um plates, 0.96 um dummies  0.0 / 0.2    0.7 / 0.4    -1.4 / -0.5  0.28
3 3 um plates, 1.47 um dummies  -0.2 / -0.1  0.7 / 0.5    -2.2 / -0.9
==============================  ===========  ===========  ===========  ============

Attempt 1 removed the dummies. The offset fell, but the transmission gates
still released their NMOS and PMOS charge in an order set by the skew of
each phase against its complement, and the spread stayed at 3.5 mV sigma.
Attempt 2 made every switch on b, q, o1 and o2 a single NMOS, since those
plates stay within a few mV of agnd where the NMOS alone has 0.28 V of
overdrive at slow_cold, so no complement clock acts on them. The dummies
on sn became NMOS driven by p1b, and p1 now rises and falls 1 ns after
p1e, so that a dummy takes its charge 1 ns after q and o2 have left sn and
returns it 1 ns after they have joined it, whatever the skew. The spread
fell to 0.32 mV sigma. Attempt 3 sized the exchange switches from the
settling that they need and the dummies from the measured split of every
switch (the integrator note, section 6). At 2 um the plates leave the
balance of the CA pair short of settling at slow_cold and speed 1 (+0.38
against -0.13 mV/mV at the other corners, ``build/runs/bal_a3``), so they
are 3 um, with dummies of 1.47 um (1.1 kohm at slow_cold).

The figure still missed after the three attempts is the charge at
fast_hot and speed 0, -0.22 fC (-2.2 mV). It depends on the OTA bias and
the clock period together: quarter bias on the fast clock and full bias on
the slow clock each leave about -0.35 fC in attempt 2, full bias on the
fast clock -0.19 fC. The gate leakage of OTA1's pair and of the dummies
(39 to 109 pA and 64 pA at fast_hot) accounts for at most 0.09 fC of it.
The cause is open, and output_offset stays in ``signoff/pending``.

1.7 Full-scale headroom at slow_cold
------------------------------------

R4's transient ran at slow_cold and 1.14 V (``make headroom``, run
``build/headroom``, drawn integrator extracted): a 300 mVpp tone for 260
cycles, three ring time constants, at fclk/91 beside the poles and at
fclk/106. The swings of both OTA outputs about agnd are given in the
following table.

==============  ======  ===================  ===================  =========
Tone            Speed   v1 (mV)              vout (mV)            CPU-s
==============  ======  ===================  ===================  =========
fclk/91         0       -147.4 to +145.3     -149.1 to +135.0     1,329
fclk/91         1       -145.4 to +146.7     -150.6 to +135.4     1,202
fclk/106        0       -130.0 to +125.0     -201.9 to +188.4     1,314
fclk/106        1       -127.5 to +125.2     -201.9 to +187.0     1,201
==============  ======  ===================  ===================  =========

v1 keeps 53 mV inside the agnd +/- 0.2 V window in which the OTA is sized
for 70 dB, and R4's 0.15 V floor is met with 53 mV to spare. vout reaches
agnd - 0.202 V at fclk/106, 2 mV past the window, where the OTA still has
84 dB at slow_cold by its own bench at agnd - 0.2 V. It stayed listed in
``signoff/pending`` until the runs of section 1.12.

1.8 Integrator alone against the whole filter
---------------------------------------------

The product model (``bakquad/model.py``) takes the charge left on sn from
the integrator alone, open loop, and gives the output offset as that charge
over C1b. With the kit's mismatch off, the whole filter and the integrator
alone were run at two corners from the same sign-off files (drawn
integrator extracted, scratch runs outside CI). The results are given in
the following table.

=================  ===================  ==================  ==========
Corner and speed   Whole filter (mV)    Integrator alone    Residual
                                        (fC, mV)            (mV)
=================  ===================  ==================  ==========
tt, speed 1        -2.62                -0.158, -1.55       -1.07
fast_hot, speed 0  -4.71                -0.282, -2.77       -1.94
=================  ===================  ==================  ==========

The residual is systematic, since the mismatch was off, and it is larger
than the 0.5 mV within which the model must agree with the transistors.

Cause. The open-loop bench left out three things that the whole filter
has, and each was added in turn at the same two corners (scratch runs
outside CI, mismatch off, 24 and 12 cycles). First, the whole damped
integrator as the load: its switches load the clock generator and its Cb
branch loads v1 as in the filter. Second, the whole-filter benches' 1 kohm
source on vin, which the switches' edges kick through C1a and Ci. Third,
the damped output's step between the instant C1b samples it (p2e falls,
bottom-plate sampling) and the instant the offset is read (phi2 falls, 1.2
ns later), when the damped integrator's own switches open. The results are
given in the following table, in mV at the output.

==============================  =============  =================
Open-loop bench                 tt, speed 1    fast_hot, speed 0
==============================  =============  =================
Integrator alone, Cb branch     -1.55          -2.77
With the damped integrator      -2.47          -4.07
and the 1 kohm input source     -2.14          -3.55
and the read step               -2.53          -4.57
Whole filter                    -2.62          -4.71
==============================  =============  =================

The clock driver of the clock controller made no difference (-2.48 against
-2.47 mV at tt, speed 1, with ck through a kit buffer). The model bench's
integrator block is now the third line: the integrator open loop with the
damped integrator as its load and the 1 kohm source, with the read step
measured on the damped output and added in the model where the output is
read (``bakquad/openloop.py``, ``bakquad/blocks.py``). The residual left is
0.09 and 0.14 mV.

1.9 Output read after the late switches
---------------------------------------

The next stage reads vout at the fall of phi2, which was buffered from the
loaded p2 node and so fell 0.23 to 0.48 ns after p2, 1.2 to 1.5 ns after
C1b sampled vout at the fall of p2e. In that interval the late switches
opened: xsa1 at the fall of p2 kicked vin, which reaches vout through the
1 kohm source and the unswitched Ci, and xrq, xrx and xrae released their
charge into agnd. vout then read 0.35 to 1.65 mV lower than 1 ns before
p2e fell. The releases on the fall of p2e were also ordered only by
the thresholds of their drivers: xrx opened on Cb's plate B while xsab
still held Cb on v1, so its kick could reach v1 just as xrq froze CP's
charge against it, and 66 uV on v1 at that edge is 0.1 fC on sn, or 1 mV
at the output.

Three changes were made to the schematics. phi2 now has its own copy of
phase 2's enable gate (ck low and the phase-1 gap delay ended) and a
driver as strong as p2e's, two stages ahead of p2e, so that it falls
before p2e at any load on p2e. The gap delay into phase 1 is taken from
p2 instead of phi2 and lengthened to the 1.1 um channels of the other gap
delay, so that phase 1 still starts only after p2 has fallen, 2 ns later
at tt. In the damped integrator, xrx and xrae open on p2d, a long-channel
inverter and a fast one after p2e, with p2db one fast stage behind p2d. The order of the falls is
therefore phi2, p2e (xrq, xsb and xsm), p2d (xrx and xrae), and p2 (xsab,
xsa1 and xsa2). Cb keeps bottom-plate sampling, because p2d still falls
before p2.

The clock generator bench (0.5 pF on each phase, 200 fF on phi2) is now a
sign-off bench with a row for each gap and lead. Its figures at the three
corners are given in the following table, from ``signoff sim
signoff/bakquad.toml clkgen --corner tt,slow_cold,fast_hot``, schematic.
The earlier circuit was run with the earlier deck from the crossings
configuration, which printed phi2's lag behind p2, so its phi2 lead over
p2e is given as minus the sum of lead2 and that lag.

==========================  ===========  =======================  =======================
Figure (ns)                 Row minimum  Before                   After
                                         (tt, slow_cold, fast)    (tt, slow_cold, fast)
==========================  ===========  =======================  =======================
gap12, p1 fall to phase 2   1.0          2.05, 2.30, 1.95         2.45, 2.75, 2.32
gap21, p2 fall to phase 1   1.0          2.15, 2.57, 1.94         2.03, 2.27, 1.93
gapphi2, phi2 to phase 1    1.0          1.83, 2.09, 1.71         3.23, 3.63, 3.10
lead1, p1e over p1          0.5          0.96, 1.02, 0.98         0.96, 1.02, 0.98
lead2, p2e over p2          0.5          0.97, 1.02, 0.98         0.96, 1.02, 0.98
phi2 lead over p2e          0.0          -1.29, -1.50, -1.21      0.24, 0.34, 0.18
==========================  ===========  =======================  =======================

The gaps and leads are bounded at half the 2 ns and 1 ns of the design, as
in the crossing rows: a gap must hold two of the slowest 10-90 % edges
(0.38 ns at slow_cold) and a lead one.

The whole filter was run before and after the change with the kit's
mismatch off (model bench, drawn integrator extracted, ``signoff sim
signoff/bakquad.toml model --samples 0 --corner tt,slow_cold,fast_hot --at
speed=0,1 -j 2``). The read step is vout at phi2's fall less vout 1 ns
before p2e falls, averaged over the offset window. The figures are given
in the following table in mV, with the least spacing of the falls in the
filter after the change in ns.

=================  ==============  ==============  ======================  ========================
Corner and speed   Offset before   Offset after    Read step before/after  phi2-p2e, p2e-p2d, p2d-p2
=================  ==============  ==============  ======================  ========================
tt, 0              -2.94           -1.72           -1.05 / 0.000           0.11, 0.45, 0.52
tt, 1              -2.62           -1.59           -0.80 / 0.000           0.11, 0.45, 0.52
slow_cold, 0       -1.80           -1.18           -0.52 / 0.000           0.15, 0.50, 0.52
slow_cold, 1       -1.51           -1.02           -0.35 / 0.000           0.15, 0.50, 0.52
fast_hot, 0        -4.71           -2.85           -1.65 / 0.001           0.09, 0.42, 0.57
fast_hot, 1        -4.03           -2.45           -1.37 / 0.001           0.09, 0.42, 0.57
=================  ==============  ==============  ======================  ========================

The read step is under 1 uV at every corner and speed, against 0.1 mV.
The offset fell by 0.49 to 1.86 mV, 0.10 to 0.23 mV more than the read
step that was removed. The runs do not separate that remainder between
the new order of the releases and the shifted phase-1 start.

The product model now reads 0.32 to 0.72 mV more negative than the whole
filter (offset_error_mv of the same runs), where it read within -0.21 to
+0.22 mV before. Its integrator block gives the same charge as before
(-0.152 to -0.356 fC) and a read step under 1 uV, so the model lost the
block's read step of 0.13 to 1.02 mV. That term had matched the whole
filter only because the block's read step was smaller than the whole
filter's (-0.39 against -0.80 mV at tt, speed 1) by about as much as the
block's charge was larger. The model_offset_agreement row (0.5 mV) is
therefore missed at tt speed 1 (-0.59 mV), slow_cold speed 1 (-0.60 mV)
and fast_hot at both speeds (-0.64 and -0.72 mV), with mismatch off. The
cause of the charge difference between the open-loop block and the closed
loop is open.

The stability bench at fast_hot and speed 0 (``signoff sim
signoff/bakquad.toml stability --corner fast_hot --at speed=0 --samples
0``) gave phase margins of 63.4 to 66.9 degrees over the six loops, the
same as the same command on the circuits before the change.

With mismatch, the whole filter was run only at tt and speed 1, for two
fixed-seed samples (``signoff sim signoff/bakquad.toml model --samples 2
--corner tt --at speed=1 -j 2``). They gave offsets of -1.73 and -1.76 mV,
read steps under 0.2 uV and offset_error_mv of -0.46 and -0.42 mV.

1.10 Dummies on sn from a fit over the six cases
------------------------------------------------

With the read step gone (section 1.9) the whole filter's mean offset was
still -1.02 to -2.85 mV with the mismatch off, always negative, and 0.1 fC
on sn is 1 mV at the output. The decomposition of the integrator note,
section 7, found no single coupling that carries the wiring term, so the
drawing was kept and the charge was balanced by the dummies on sn (xdq and
xdo2, whose charge has the opposite sign to the rest). The dummies were
sized once, from the whole filter at all six corner and speed cases, not
from one bench at one corner. A trim at tt alone would leave the corners
apart, because the charge of every switch grows from slow_cold to
fast_hot.

The whole filter was run at two widths, 1.47 um (the width of section 1.6)
and 1.40 um, with the kit's mismatch off (``signoff sim
signoff/bakquad.toml model --samples 0 --corner tt,slow_cold,fast_hot --at
speed=0,1 -j 2``, integrator extracted and redrawn at each width). Each
case's slope gave its offset against the width. The term of the 1 kohm
source belongs to whatever drives vin, so it was taken out before the fit:
runs at 1.40 um with vin driven directly (``--at source_ohm=0``) put it
at -0.07 to -0.13 mV at tt (both speeds) and slow_cold, speed 0, and the
other three of those runs were stopped to free the machine, their term
taken as the same. The fit chose the width on the 10 nm grid of the
drawing that makes the largest predicted offset of either sign least,
which is 1.37 um (+0.67 mV at slow_cold, speed 1 and -0.48 mV at
fast_hot, speed 0 predicted without the source). The runs at the three
widths are given in
the following table, in mV, with the 1 kohm source as specified. The first
column is from the runs of section 1.9, whose states were preset at agnd
(section 2.14), the others from runs with the preset of section 2.14.

=================  ==========  ==========  ==========  =============
Corner and speed   1.47 um     1.40 um     1.37 um     Slope (mV per
                                                       10 nm less)
=================  ==========  ==========  ==========  =============
tt, 0              -1.72       -0.41       +0.18       0.19
tt, 1              -1.59       -0.25       +0.34       0.19
slow_cold, 0       -1.18       -0.08       +0.40       0.16
slow_cold, 1       -1.02       +0.11       +0.60       0.16
fast_hot, 0        -2.85       -1.30       -0.57       0.22
fast_hot, 1        -2.45       -0.83       -0.10       0.23
=================  ==========  ==========  ==========  =============

The mean at 1.37 um lies within -0.57 to +0.60 mV at every corner and both
speeds, against the +-1 mV that the offset budget gives the mean. The
offset with vin driven directly and with agnd through 10 ohm is given in
the following table, in mV, from ``make offset-sources`` (mismatch off),
run again on the offset deck of section 2.16 (windows of 6 samples), which
moved every figure by 4 uV or less, and once more on the deck of section
2.17 (windows from the third fast period, 8 ns step ceiling in slow mode),
which moved them by 0.019 mV or less; the table gives the last runs.

=================  ==================  ==================  ==================
Corner and speed   vin 1 kohm, agnd    vin 0 ohm, agnd     vin 1 kohm, agnd
                   100 ohm             100 ohm             10 ohm
=================  ==================  ==================  ==================
tt, 0              +0.18               +0.30               +1.12
tt, 1              +0.35               +0.47               +1.21
slow_cold, 0       +0.42               +0.49               +1.15
slow_cold, 1       +0.60               +0.68               +1.23
fast_hot, 0        -0.57               -0.43               +0.39
fast_hot, 1        -0.10               +0.06               +0.80
=================  ==================  ==================  ==================

The edges' charge on agnd returns through its source, so a stiffer agnd
moves the offset by +0.6 to +1.0 mV, and the next stage's agnd source must
be given with the offset. The drawn integrator was checked after the
redraw (``signoff run signoff/integrator.toml``: DRC clean, LVS match, the
extracted phase-margin rows met).

1.11 Model's integrator block against the closed loop
-----------------------------------------------------

After the change of section 1.9 the model read 0.32 to 0.72 mV more
negative than the whole filter, and missed model_offset_agreement (0.5 mV)
at four of six cases. The model's integrator block ran OTA1's reference
from a 100 ohm source of its own, while in the filter the reference is
agnd itself, so the kicks that the edges give agnd through its 100 ohm
source reached sn and the reference differently. The block decks now take
the reference from agnd, with any forced offset as a source in series. At
tt, speed 1 (mismatch off, ``signoff sim signoff/bakquad.toml
model_blocks``) the block's charge moved from -0.222 to -0.175 fC, and
the model less the whole filter from -0.59 to -0.10 mV. With the dummies
of section 1.10 it reads -0.05 to -0.12 mV at every corner and both
speeds (the runs of section 1.10 at 1.37 um). The injection and balance
benches use the same deck, so their figures of the integrator note,
sections 4 and 5, were taken with the reference on its own source.

1.12 Full-scale headroom at both corners
----------------------------------------

Section 1.7 judged the swing against agnd +/- 0.2 V, the window over which
the OTA is sized for 70 dB at every corner, and had no run at fast_hot.
The headroom bench now also gives peak_gain_db, the OTA cell's open-loop
gain (the ota_ac deck, mismatch off) at the lowest and highest levels
that v1 and vout reach. It ran at slow_cold (1.14 V) and fast_hot
(1.26 V), both speeds, on the present netlist with the integrator
extracted (``signoff sim signoff/bakquad.toml headroom --corner
slow_cold,fast_hot --at speed=0,1 --at ratio=91`` and ``ratio=106``,
``--samples 0``; xtrtol 7, section 2.16). Swings are in mV about agnd.

==============  ============  ===================  ===================  ======  =========  =====
Tone            Corner,       v1                   vout                 Margin  Peak gain  CPU-s
                speed                                                   (mV)    (dB)
==============  ============  ===================  ===================  ======  =========  =====
fclk/91         slow_cold, 0  -142.2 to +145.2     -136.4 to +134.0     54.8    87.3       2,009
fclk/91         slow_cold, 1  -140.0 to +146.1     -137.0 to +134.5     53.9    85.3       1,708
fclk/91         fast_hot, 0   -145.3 to +148.1     -139.0 to +135.1     51.9    74.6       1,912
fclk/91         fast_hot, 1   -139.4 to +146.8     -137.3 to +133.6     53.2    74.5       1,638
fclk/106        slow_cold, 0  -125.6 to +125.2     -189.7 to +187.1     10.3    86.9       2,369
fclk/106        slow_cold, 1  -123.2 to +125.9     -190.0 to +188.0     10.0    84.7       2,031
fclk/106        fast_hot, 0   -128.5 to +128.3     -192.5 to +188.7     7.5     72.4       2,282
fclk/106        fast_hot, 1   -123.4 to +127.5     -191.6 to +188.3     8.4     71.7       1,967
==============  ============  ===================  ===================  ======  =========  =====

Both outputs stay inside agnd +/- 0.2 V at both corners and speeds, by
7.5 mV or more, and the OTA holds 71.7 dB or more at the peaks, so
fullscale-headroom is met and has left ``signoff/pending``. The output
stage is unchanged, so the extracted phase-margin rows stand. At
slow_cold, fclk/106, vout's low peak moved from -201.9 mV (section 1.7,
on the netlist before the clock generator's change and the dummies' fit,
with trtol 1) to -189.7 mV; which change moved it was not run. At
slow_cold the OTA keeps 84.2 dB at agnd - 0.21 V and 80.8 dB at
agnd - 0.25 V (the ota_ac deck of the clean-clone CI run of 9949082 run
by hand with those levels, speed 1).

1.13 Notch centred by the damped integrator's units
---------------------------------------------------

The model put the continuous-input notch 0.65 to 0.90 % below fclk/75.3
(section 1.5), while the notch bench read -0.21 to -0.49 % (record of the
clean-clone CI run of 0e21d1a, integrator extracted, the rest schematic).
Three causes were found, and the model (doc/model.rst) now holds them:

1. OTA2 follows the unswitched Ci input 0.024 to 0.060 periods behind
   (9.5 ns at tt, speed 1), measured by a new block bench that ramps vin
   and reads the damped summing node. The charge Ci (vin - vin one lag
   earlier) left on the summing node is carried to agnd by Cb and Ce when
   x leaves it, in phase with the Ci path, so it acts as a smaller Ci and
   raises the notch by 0.08 to 0.20 %.
2. The drawn integrator's couplings add 1.41 fF to C1a (a1 to b) and
   25.1 fF to C2 (out to sn), which raise the notch by 0.06 %.
3. The model's single-pole settling counted undelivered step charge as
   lost and moved its notch down by up to 0.25 % at speed 1. The term is
   left out of the response and the notch and kept for offset and THD.

Ruled out on the model, each with the notch's move: x leaving 1 % of a
period early or late (0.012 %), C1a sampling 1 % of a period late (under
0.001 %), a pure delay of the Ci path of 0.05 periods (0.001 %), OTA gain
of 83 dB (0.011 %), summing-node and x strays (under 0.001 %), the 1 kohm
and 100 ohm sources (none, a common node), and the unit's perimeter term
(none, one unit everywhere). With the same block benches (mismatch off,
``model_blocks`` at every corner and speed) the model less the notch bench
was -0.055, -0.173, -0.018, -0.013, -0.007 and -0.031 % (tt, slow_cold and
fast_hot at speed 1, then at speed 0). The 0.173 % at slow_cold, speed 1
is 33 times the settling fraction, as the smaller gaps at speed 1 are,
which points at a step remainder of the opposite sign (an overshoot) that
the model does not hold. A block that measures each integrator's signed
step remainder was not built.

With D 83, Cb 8 and Ce 2 one unit of Ci moves the notch by 0.86 %, too
coarse to land on fclk/75.3, so the search (on the model with the lags
above) scaled the damped integrator's whole set, keeping C1a, C1b, C2, CP
and CA. Its table is given below (notch in % at tt, slow_cold and fast_hot
at speed 1, then at speed 0; v1's peak at 300 mVpp).

==================  ==========  =====  ===========================================  ======  ========  =====
D, Ci, Cb, Ce       Poles       Q      Model notch (%)                              Mean    v1 peak   Units
==================  ==========  =====  ===========================================  ======  ========  =====
83, 59, 8, 2        fclk/89.89  2.936  -0.42 -0.38 -0.46 -0.49 -0.46 -0.52          -0.455  0.145 V   590
83, 58, 8, 2        fclk/89.89  2.936  +0.43 +0.47 +0.39 +0.37 +0.40 +0.34          +0.401  0.148 V   589
125, 88, 12, 3      fclk/90.06  2.942  -0.14 -0.10 -0.18 -0.20 -0.17 -0.24          -0.170  0.147 V   666
166, 117, 16, 4     fclk/89.89  2.936  +0.00 +0.04 -0.04 -0.06 -0.03 -0.10          -0.030  0.146 V   741
167, 117, 16, 4     fclk/90.15  2.944  +0.01 +0.05 -0.03 -0.06 -0.03 -0.09          -0.026  0.148 V   742
==================  ==========  =====  ===========================================  ======  ========  =====

D 166, Ci 117, Cb 16 and Ce 4 keep the poles and the Q exactly and put
the notch within 0.1 % of fclk/75.3 on the model, for 151 more units
(about 26 % more capacitor area) and twice the load on OTA2, whose
extracted phase margin fell from 61.9 to 59.2 degrees at fast_hot, speed
0. The switches of the damped integrator keep their sizes: Cb's 800 fF
settles through xsab's 1.7 kohm in 1.4 ns. On transistors with the
schematic damped integrator (two notch runs at tt) the notch read -0.042 %
(speed 0) and +0.071 % (speed 1), where the model gave -0.061 and +0.002 %.
The drawn figures are in section 1.15.

1.14 Damped integrator and bias drawn
-------------------------------------

The damped integrator (``layout/damped.py``, doc/damped_layout.rst) and
the bias (``layout/bias.py``) are drawn from the integrator script's kit
cells, rows and array code, each with its own configuration
(``signoff/damped.toml``, ``signoff/bias.toml``), both ending SIGNOFF PASS.

1. The first floorplan of the damped integrator hung the array from the
   top of the cell and left the lower right empty (47,428 um² with the
   first plan's units). 24 rows gave 37,501 um²; with the doubled units of
   section 1.13 the cell is 217.9 by 217.7 um (47,428 um²).
2. The array's centre column holds Cb and Ce on x between D columns, so x
   couples 30 fF to out (42 fF with the first plan's units). Every clock
   phase couples less than 0.3 fF to the damped summing node.
3. Without its start-up device the extracted bias still starts on leakage
   at tt (1.58 and 0.92 us) and at fast_hot (0.40 and 0.15 us), and stays
   at zero current only at slow_cold, so the planted fault no_startup is
   caught at slow_cold alone (``signoff sim signoff/bias.toml startup
   --corner slow_cold`` on a patched copy: t_start_us 1e6 at both speeds).
4. The kit's PCell library writes and deletes one fixed file in the
   temporary folder, so each PCell step now runs in a folder of its own.
   A kit cell requested under its own PCell's name ("rppd") makes the
   PCell step fail, so the bias's bar is written as "rbar". ``Stack.spines``
   failed on a cell with no clocks and now draws no shield spine there.
5. The merged extractions drop every device whose terminals all lie on
   one net (dummy transistors, unit capacitors and resistor strips): 120,
   95 and 10 of them in the integrator, the damped integrator and the
   bias. They carry no current or charge, and each unit capacitor brought
   a node of its own.

1.15 Plate-B release delay on the drawn lines
---------------------------------------------

With the damped integrator drawn and extracted, the notch bench found no
notch inside its search band at five of six corners. Read with a wider
band, the notch lay 2.6 % (tt, speed 0) and 2.4 % (tt, speed 1) below
fclk/75.3 and the fitted pole 2.65 % below the design's. Runs on copies
at tt, speed 0 narrowed it down: OTA2 as its schematic (-2.62 %), the
switches as their schematic (-2.92 %) and the bias as its schematic
(-2.62 %) left it, while the extraction without its wiring capacitors put
the notch at -0.05 % and without its capacitors to vss and vdd at +0.44 %.
The cause was the release delay: its first stage (0.3/0.7 um at 1.2 um)
was sized for 2 fF of wire, and the drawn p2dn line carries 18 fF, so p2d
fell 4.0 to 5.1 ns after p2e, 3.0 to 4.1 ns after p2, while phase 1 starts
2 ns after p2. xrx then still held x on agnd when xsx joined it to sn, and
each period part of D's charge went to agnd, which moved both the poles
and the notch. A first stage of 0.6/1.4 um at 0.3 um left p2d 0.83 to
1.30 ns after p2e (margin to p2 +0.15 to -0.29 ns). The stage is now
1.8/4.2 um at 0.3 um, and the second 1.0/2.4 um, for p2d's 14 fF line and
the release gates: p2d falls 0.36 to 0.56 ns after p2e and 0.45 to
0.62 ns before p2 (``signoff sim signoff/bakquad.toml model --samples 0
--at speed=1``, every corner), as the schematic's 0.45 and 0.52 ns at tt.
The model bench printed these figures but no row judged them, so the
release_margin row now asks 0.2 ns at every corner, speed and sample.

On the drawn core with the delay mended, the notch bench (``signoff sim
signoff/bakquad.toml notch --corner tt,slow_cold,fast_hot --at
speed=0,1``, integrator, damped integrator and bias extracted, mismatch
off) and the model bench (``model --samples 0``, same netlist) gave the
notch errors in the following table, in % against fclk/75.3.

===============  ============  ============  ============  ============
Corner, speed    Notch bench   Depth         Model         Model less
                                                           bench
===============  ============  ============  ============  ============
tt, 1            -0.018        47.0 dB       +0.003        +0.021
tt, 0            -0.147        56.6 dB       -0.060        +0.087
slow_cold, 1     +0.176        56.7 dB       +0.044        -0.132
slow_cold, 0     -0.118        55.0 dB       -0.029        +0.089
fast_hot, 1      -0.141        51.2 dB       -0.036        +0.105
fast_hot, 0      -0.195        60.1 dB       -0.094        +0.101
===============  ============  ============  ============  ============

The model agrees with the transistors within 0.15 % at every corner and
speed, and the notch lies within 0.2 % of fclk/75.3. The notch runs took
306 to 358 CPU-s each.

1.16 Preset probe into the fast clock
-------------------------------------

With the damped integrator and the bias extracted (first plan's units,
before the fix of section 1.15), the offset run's two windows differed by
0.051 and 0.060 mV at tt and fast_hot, speed 1, against 0.05 mV, with
either step tolerance (section 2.18). The preset's probe read the states
in slow mode only, and the change to full bias and the fast clock then
left the loop ringing by about 1.4 mV. At speed 1 the probe now runs on to
the offset run's second sample, reads where the states settle from the
last two instants, and takes the correction back to the start through the
design's period map. At speed 1 the ring fell to 0.05 to 0.20 mV and the
windows agree within 0.029 mV at every corner (mismatch off); the probe
costs about 14 CPU-s more. The notch bench's probe had also run with the
tone, which starts within it, and took the tone's start for the loop's
settling. The probe now runs with vin at agnd.

1.17 Miller plate's TopVia2 half outside its strap
--------------------------------------------------

In OTA1 of the integrator, and so also in OTA2 of the damped integrator,
the TopMetal2 strap of the Miller capacitor's plate ended at the centre of
the plate's TopVia2, so 0.405 um² of the via lay outside TopMetal2 (TV2.d).
The kit's deck measures the enclosure between the via's and the metal's
edges and found nothing (``run_drc.py --table=topvia2`` on the drawn
integrator). The strap now runs 1 um on past the via's centre, and the rule
script checks that every via of the kit's enclosure rules lies wholly
inside its metal (doc/rules.rst). ``make rules`` finds no violation on the
three drawn blocks. In each block's extraction the coupling of out to the
OTA's nz fell by 0.06 fF of 11.1 fF, and two other capacitors moved by
0.0001 fF or less.

2 Benches and simulation
========================

2.1 Single input step in phase 2
--------------------------------

The first notch bench fitted a second-order system to the response to one
step. The step fell in phase 2, where Ce is disconnected, so the fit saw
Ci (1 + Ce / D) in place of Ci and put the notch 1.6 % low. The bench now
makes one step in the middle of phase 2 and one in the middle of phase 1,
samples vin at the ends of both phases, and fits a model with a half-sample
path, which gives the response to a continuous tone.

2.2 Loose tolerance and the offset
----------------------------------

With reltol = 1e-3 the output of the whole filter drifted by 0.19 mV per
clock period more than with reltol = 1e-4, over 20 periods at tt. Every
whole-filter run therefore keeps reltol = 1e-4.

2.3 Step ceiling on the clock edges
-----------------------------------

The whole filter stopped with "timestep too small" on node clk at 830 ns,
the first edge on which the divider counts, whenever the step ceiling was
the default of a fiftieth of a filter period. A ceiling of 2 ns fixed it at
tt, where 5 ns did not.

2.4 Clock controller at transistor level
----------------------------------------

With the synthesised clock controller as transistor-level kit cells, an
iteration cost about 4 ms against 1 ms without it, and a filter period in
slow mode about 20 s of CPU. The whole-filter benches therefore run the same
synthesised netlist of kit cells as a gate-level co-simulation in Icarus
(d_cosim), with its three outputs driven through transistor-level kit
buffers (sg13g2_buf_2). The transistor-level netlist of the controller is
still built (``build/clkctl/clkctl.sp``).

2.5 Operating point of the held loops
-------------------------------------

A 1 Tohm DC path from each OTA output to its summing node railed the output,
because the input pair's gate leakage is about 30 pA at tt. A 1 MH choke in
its place kept its flux through ngspice's transient operating point. The
stability bench uses 1 Mohm. With all six held loops in one deck, and with
the next stage's load behind a switch that is open, the operating point had
no solution and the loop gain read 23 dB at 100 Hz. Each loop is now a deck of
its own, and each load is tied on only in the phase that closes its switch.
The copied cells also brought their OTA output out on a port named x, which
is the name of the damped integrator's shared B plate, and shorted the two.
The ports are now ota_out and sum_tap.

2.6 Whole-filter operating point at slow_cold
---------------------------------------------

The whole-filter transients stopped at slow_cold with "Transient op failed,
timestep too small". The clock generator's operating point diverges at ss and
-20 C, as in its own testbench. The decks now give a nodeset for the state
that reset holds (ck low: p1 and p1e low, p2, p2e and phi2 high).

2.7 Start-up bench under the planted fault
------------------------------------------

With the start-up device disconnected, the 1 ms ramp at slow_cold and speed 0
stopped with "timestep too small" on node agnd, so the faulted run gave no
figure instead of a failing one. The step ceiling of that ramp was lowered
from 1 us to 0.2 us, after which the faulted run prints 1e6 us and the
unfaulted runs keep their figures.

2.8 Start-up measure
--------------------

A start-up time taken with "meas ... cross=last" failed when the current
never entered its band, which voided the run. The bench takes the last time
outside the band from the samples and prints 1e6 us when the current never
settles.

2.9 Simulation cost
-------------------

A whole-filter run spends its time points at the clock edges (about 400 a
filter cycle at each edge, in steps of 2 to 10 ps while the switches and
the clock generator move), so the cost follows the cycles simulated. The
offset run now fits a constant beside the design's ringing over two windows
of 8 cycles after one, where it took two windows of 30 after five. The
notch bench is one tone run of 78 cycles, where it was a step run of 90 and
a tone run of 110 (section 2.10). The runs on the same netlist (the first
landing's, tt, speed 1, schematic) are given in the following table. The
CPU seconds are from a machine that carried other runs, so they read high
against the first landing's (246 s, 677 s on a quieter machine).

=====================  ==========================  ============================
Run                    Before                      After
=====================  ==========================  ============================
Offset, sample 1       24.094 mV, 246 s, 110,279   24.048 mV, 118 s, 47,148
                       points                      points
Offset, sample 2       windows 0.063 mV apart      25.412 mV, 116 s, 46,702
                       (failed; 25.370 mV)         points
Notch                  50.6 dB step fit, 38.0 dB   55.5 dB, -0.446 %, 353 s,
                       tone, -0.114 %, 677 s,      125,922 points
                       309,010 points
Notch, the new                                     54.4 dB, -0.502 % from the
estimate on the                                    110-cycle tone run before
longer tone run
=====================  ==========================  ============================

The offset moves by 0.05 mV or less. The notch estimate of the 78-cycle run
differs by 1.2 dB and 0.06 % from the same estimate on the 110-cycle run
at this 54 dB floor, where 1 dB is 20 uV of the 100 mV tone; the 0.5 dB
aim is not shown at a floor this deep. Each bench prints cpu_s and points.

The drawn integrator, as Magic extracts it, holds each finger of a
transistor as a device of its own (206 against 56), which made a
whole-filter run cost 2.35 times as much a point (894 CPU-s for the notch
bench at tt, speed 1). The whole-filter benches therefore run Magic's
netlist with the fingers of each transistor merged into one device, except
the clocked switches (``scripts/merge_fingers.py``). On the integrator
alone it left the charge on sn unchanged (-1.590 against -1.591 fC, tt,
speed 1) in 45 CPU-s against 104. Merging the two dummies on sn, which
share all their nets, moved the charge by 0.5 fC, so the switches stay
finger by finger.

In the clean-clone CI run of the drawn design (six corner and speed
pairs, 36 offset runs and six notch benches), an offset run took 86 to 133
CPU-s at tt and 86 to 153 CPU-s over all corners and speeds, and a notch
bench 371 to 407 CPU-s, against aims of 150 and 300 CPU-s at tt. The notch
aim is missed by about 25 %: its tone record cannot be shortened below 75
cycles (section 2.10), and the 36 master cycles of the controller's
speed-up before a fast run are part of every run. The whole CI took 17 to
20 minutes and 120 to 123 CPU-minutes on 8 cores.

2.10 Notch estimate
-------------------

The first notch bench fitted a second-order model with a half-sample path
to a step run and put a tone at the fitted notch, and the two estimates
disagreed by up to 33 dB. Splitting the tone's measured response into its
part along the response's slope and its part across it showed the cause:
the fitted notch lay 0.36 % from the true one (tt, speed 1), where a notch
with a 55 dB floor reads 38 dB, so the tone measured the slope and not the
floor. The step fit itself was biased too: on one netlist it read 36.6 dB
where a 110-cycle tone read 56.8 dB, and on records of 40 to 60 cycles its
DC gain came out 3 to 5 % low. The step run was dropped. The tone now
runs at the design's notch for a continuous input (fclk/75.78), its phasor
is fitted beside the ringing of the design's poles, and the difference
between it and the design's response at the tone is taken as constant
across the notch, so that the least corrected response is the floor.
``tests/test_measure.py`` holds a known answer for it with ringing, a
drift, a second harmonic, a half-sample path and a notch moved 0.3 % from
the design's. The bench prints the raw tone depth beside it. A tone record
of 45 cycles read 32 to 34 dB where 75 to 107 cycles read 53 to 55 dB, so
the run keeps 75 cycles after the tone's start.

2.11 Operating point of some mismatch samples at slow_cold
----------------------------------------------------------

In the first CI run with the drawn integrator, four of the 36 offset runs
(slow_cold, samples 2 and 5, both speeds) stopped with "Transient op
failed" before the first time point, while the same samples ran at the
other corners. Gmin and source stepping with more iterations did not help,
nor did a nodeset of any one block's nodes from a sample that converged;
a nodeset of every node did. A run whose operating point fails is now
repeated once: a power-up from zero, with reset held so that it ends in the
state that the operating point should find, runs for 3 us, and its last
point seeds every node. Sample 2 at slow_cold and speed 1 then read
-1.55 mV, beside -1.08 to -2.00 mV of the samples that converged. The
bench says so on its error output.

2.12 Open-loop drift read on the clock edge
-------------------------------------------

The open-loop runs read v1 at each fall of phi2, where the switches open.
In the model's first integrator block (seven periods, scratch runs) the
change of v1 from one period to the next then differed by up to 30 uV at
slow_cold, speed 0, where the drift is 76 uV a period, so the block needed
nine periods and took 22 to 35 CPU-s a run in CI. Read 1 ns before p2e
falls, while phase 2 still holds, the same runs differ by less than
0.6 uV from the second period on (tt, slow_cold and fast_hot at speed 0;
at tt, speed 1, the second period lies 2 uV from the later ones). The
model's block now runs five periods in 14 to 18 CPU-s. The balance and
injection benches still read on the edge and fit 17 periods.

2.13 Notch depth read on the flank
----------------------------------

The notch bench of section 2.10 overstated the depth. At tt, a check
outside the committed benches ran a tone at exactly the notch frequency
that the bench reported (fclk/75.446 at speed 1, fclk/75.513 at speed 0)
and differenced it against a quiet run with the poles' ringing fitted. The
tone was rejected by 43.3 and 42.2 dB, where the bench reported 72.3 and
57.4 dB. Two of the bench's assumptions failed. The difference between
the filter's response and the design's, measured at one tone, was taken as
constant across the notch, which holds only where the two slopes agree. The
ringing was fitted with the design's pole, but the tone's start rings the
poles with 65 to 80 mV, some 50 times the tone's own response, at a
frequency within a fifth of a cycle of the tone over the record. The
filter's pole lies 0.1 to 0.4 % below the design's in angle. Refitting the
old bench's records with the pole left free moved the tone by 1.2 and
3.1 dB and by 29 and 44 degrees (speed 1 and 0), which is more than the
floor.

The bench now runs one tone that changes frequency and then stops, as the
following table gives (samples are phi2 falls from the tone's start).

==================  =======  ===================================
Part                Samples  Input
==================  =======  ===================================
Settling            3        0.992 fclk/75.3
Low tone            36       0.992 fclk/75.3
Change              1        phase-continuous change
High tone           36       1.001 fclk/75.3
Stop                2        step back to agnd
Free ringing        14       agnd
==================  =======  ===================================

The pole is fitted over the whole record, beside each tone's phasor, a
constant, a linear drift and a fresh start of the ringing at the change and
at the stop. The free ringing is there to fix the pole, which the tones
alone leave free to trade against their phasors. The fit leaves 0.77 and
0.54 uV rms (speed 1 and 0) on the tt runs below. The differences between the two
tones' responses and the design's are fitted by a straight line in
frequency, which takes up both the offset and the slope of the response
near the notch, and the least of the corrected response is the floor. The
notch must lie within the tones' span widened by half of it on either
side, or the bench fails. The known answers in ``tests/test_measure.py``
cover a response whose slope differs from the design's, and the phase
equations with the pole moved by half a percent, the notch 0.3 % below
fclk/75.3 with a floor of 47 to 51 dB, ringing, a drift and 1 uV of noise.
The single-tone correction on the same record stays there as a listed miss.
``make notch-check`` runs the bench's run and then 100 samples of one tone
at the reported notch, stopped for 14 samples of free ringing, whose
rejection is fitted the same way.

The following table gives the old and the new bench at tt on the same
netlist (integrator extracted, the other blocks schematic, mismatch off).
The old figures are from ``signoff sim signoff/bakquad.toml notch --corner
tt --at speed=0,1 --samples 0 -j 2`` at the last commit before the change,
the new ones from ``make notch-check``, whose first run is the notch
bench's. CPU seconds are from a machine that carried three other workers.

==============================  ====================  ====================
Figure                          Speed 1               Speed 0
==============================  ====================  ====================
Old bench: depth, notch         72.3 dB, -0.193 %     57.4 dB, -0.282 %
Old bench: one tone             36.4 dB               38.3 dB
Old bench: CPU, points          1184 s, 135,469       1186 s, 141,530
New bench: depth, notch         50.3 dB, -0.276 %     56.9 dB, -0.366 %
New bench: low, high tone       33.6 dB, 36.7 dB      35.2 dB, 34.9 dB
New bench: pole against design  -0.31 %               -0.39 %
New bench: CPU, points          1339 s, 156,573       1349 s, 167,713
Tone at the reported notch      53.2 dB               57.3 dB
Check: pole against design      -0.13 %               -0.14 %
==============================  ====================  ====================

The tone at the reported notch agrees with the bench's depth within
2.9 dB at speed 1 and 0.5 dB at speed 0. The new run costs 1.13 and 1.14
times the old one on the same machine, which puts it at 470 to 510 CPU-s
where the old one takes 415 to 450 CPU-s on a machine without other
workers.

The record length sets the accuracy. On the phase equations of three
moved notches like those of the tests (floors of 47 to 51 dB), with 1 uV rms of
slowly varying misfit and 0.5 uV of white noise, 32, 36, 40 and 60 samples
a tone (14 to 20 of free ringing) read the depth within 1.2, 1.6, 0.8 and
0.5 dB rms and the notch within 0.02, 0.01, 0.015 and 0.008 % rms, and
28 samples within 6.2 dB rms. Misfit along the floor can cancel it, so
the largest errors read too deep. Refitting the tt runs with each tone cut
to 28 or 32 samples, from either end, moved the depth by up to 1.0 dB at
speed 1 and 2.1 dB at speed 0, and the notch by up to 0.01 %.

The bench also ran once at fast_hot, speed 0, and at slow_cold, speed 1
(``signoff sim signoff/bakquad.toml notch --corner fast_hot --at speed=0``
and ``--corner slow_cold --at speed=1``), as the following table gives. At
slow_cold the operating point failed and was seeded from a power-up
(section 2.11), whose run is counted in the CPU seconds.

==============================  ====================  ====================
Figure                          fast_hot, speed 0     slow_cold, speed 1
==============================  ====================  ====================
Depth, notch                    69.9 dB, -0.352 %     56.9 dB, -0.128 %
Low, high tone                  32.9 dB, 33.0 dB      32.7 dB, 42.3 dB
Pole against design             -0.38 %               -0.01 %
CPU, points                     1398 s, 161,419       1510 s, 159,968
Tones cut to 28 or 32 samples   62.3 to 85.6 dB       55.1 to 57.3 dB
Without the drift term          48.6 dB, -0.327 %     53.9 dB, -0.117 %
==============================  ====================  ====================

The fast_hot depth is not resolved: the floor lies below what 36 samples
a tone can read against the misfit, and the reading moves by 20 dB with
the record. Every reading of the depth, in both tables and with or without
the drift term, lies above the 35 dB limit. The tones themselves, 0.2 to
0.7 % from the notch, read 32.7 to 42.3 dB.

Two figures are not settled. The bench's depth follows the drift term
that is fitted beside the tones: without it the same runs read 44.2 and
46.0 dB at -0.22 and -0.33 %, while the tone at the notch moves only from
53.2 to 52.2 dB and from 57.3 to 55.0 dB. And both runs fit the pole
apart, which puts it at -0.31 and -0.39 % in the bench's run and at -0.13
and -0.14 % in the check's. The new bench's response, read at the old
bench's notch frequencies, gives 47.1 and 48.9 dB, 3.8 and 6.7 dB above
the differenced tones of the first paragraph.

A quiet run at tt, speed 0 (the bench's deck for the same 93 cycles
without the tone, run by hand on the netlist of ``make notch-check``,
1372 CPU-s) shows the start-up transient of the output: 15 mV of ringing
about 348.9 mV, which a constant, a drift and the design's pole fit to
7.5 uV rms. The bench's run with the quiet run subtracted reads 54.9 dB at
-0.404 % with the drift term and 44.4 dB at -0.327 % without it, so the
subtraction leaves the drift term's 10 dB in place. At speed 1 the same
hand run (1394 CPU-s, 13 mV of ringing) gives 50.3 dB at -0.295 % and
43.5 dB at -0.230 %. The notch frequency
is read within about 0.08 % whatever the terms, but at floors of 45 to
57 dB the depth is not yet read better than to about 10 dB, and the depth
row's margin over 35 dB rests on the lowest of these readings (44.2 dB).

2.14 Offset run preset from the charge balance
----------------------------------------------

The offset run preset every state at agnd, and its window still rang by
about 13 mV at tt, speed 1. Its fit of a constant beside the design's
ringing then carried a bias wherever the filter's pole differs from the
design's: a 400-period run of the same deck settled 0.19 mV away from the
short run's figure at tt, speed 1. Two causes were found in the first
microsecond of the run. The co-simulated clock controller gives its
outputs only once the run has started, so the operating point had full
and fullb both low, and the OTAs started in a bias that no mode has. And
with both ends of each OTA held by initial conditions, its output stage
fought the hold, so that the release kicked v1 by 160 mV.

The run now starts as follows (``bakquad/deck.py``, balanced_start).

1. For the operating point, fullb is held at its reset level, and each OTA
   output is tied to its summing node through a set voltage by a
   bench-only switch that opens 1 ps into the run, so that each OTA sits
   at its own offset and C2 and D hold a chosen charge. Only the CA
   plates o1 and o2, which float in phase 2, keep an initial condition.
2. A short run of the same deck (two slow clock periods, three at speed 1)
   reads C2's and D's states 20 ns before each phi2 fall. At speed 1 it
   also catches the step that the change to full bias gives them.
3. Where they settle follows from the design's charge equations over one
   period (vout moves in phase 1 by Cb v1 against D and Ce, v1 in phase 2
   by C1b vout over C2), and the preset is moved by what brings the first
   period there. The model's offset, from its block benches, is the first
   guess of the output.

The short run costs 30 to 55 CPU-s beside the offset run. The window's
ringing (ring_mv, the largest departure of a phase-2 sample from the
fitted offset) is now 0.01 to 0.07 mV at speed 0 and 0.7 to 0.9 mV at
speed 1, where the change to full bias kicks the loop, and the two windows
agree within 0.002 mV (runs of section 1.10 at 1.37 um). The notch run
takes the same preset, with agnd as the output's guess.

The short run was checked against a 400-period run of the same deck at
one case of each speed (``make offset-long``, bench ``model_long``,
mismatch off, the present netlist, trtol 1 and windows of 6 as in section
2.16). At tt, speed 1 the short run read +0.3435 mV and the long run,
fitted from period 60, 150 or 250 on, +0.3452, +0.3452 and +0.3452 mV,
0.0017 mV from the short run against the 0.05 mV asked. At fast_hot,
speed 0 the short run read -0.5637 mV and the long run -0.5640, -0.5640
and -0.5643 mV, 0.0006 mV or less from it. The long runs took 4,257 and
4,708 CPU-s. An earlier check at tt, speed 1, on the netlist with dummies
of 1.40 um and windows of 8, read -0.2469 mV short and -0.2448 mV long.

2.15 Typical run judged at the wrong speed
------------------------------------------

``make typical SPEED=fast`` ran the notch and supply benches with the
speed forced to 1, and signoff judged both supply rows there, so
supply_current_slow read 0.428 mA against its 0.2 mA and the run ended
with exit 2. A forced speed is applied to every row of the benches run.
The target now runs the notch bench at the chosen speed and the supply
bench without a forced speed, so that each supply row is judged at its own
speed (``signoff sim signoff/bakquad.toml supply --corner tt`` read 0.428
mA at speed 1 and 0.123 mA at speed 0, both met, exit 0).

2.16 The co-simulated controller cut the simulator's step tolerance
-------------------------------------------------------------------

The whole-filter runs cost about twice what the clock edges need. ngspice
reduces its truncation-error factor trtol from 7 to 1 for the whole deck
when the deck holds XSPICE devices ("Reducing trtol to 1 for xspice 'A'
devices" in every whole-filter log). The only XSPICE devices here are the
clock controller's co-simulated gates, which are event-driven, yet the
kit's transistors and capacitors then run at a seventh of the tolerance of
the decks without the controller. The option xtrtol sets it back.

First attempt, xtrtol = 7 on every whole-filter deck, judged on the
netlist of the clean-clone CI run of 9949082 (integrator extracted):

* The offset deck of tt, speed 1, sample 1, run by hand, took 204.8 CPU-s
  and 29,143 time points, against 318.5 CPU-s and 51,289 with trtol 1,
  and its second window read 0.21349 mV against 0.21356 mV.
* But the phase-2 samples then scatter by 1 to 2 uV about the fitted
  ringing, against 0.05 to 0.1 uV with trtol 1 (residuals of a fit of a
  constant beside the design's ringing over all 16 samples, same deck).
  The fit over one window of 8 samples multiplies such scatter by 31 (rms
  gain of the constant's estimate; 67 for 6 samples), so the windows of
  the mismatch-free run at tt, speed 0 (``make offset-sources``) differed
  by 0.067 mV and the run failed its 0.05 mV check.

The offset run (the model bench, and with it model_long and, until section
2.17, the preset's short run) therefore keeps trtol 1. Runs whose figures come from fits over
many samples or from averages take xtrtol = 7 (``bakquad/deck.py``,
Transient.xtrtol): the notch bench (36 samples a tone, 14 of free
ringing) and its check at the notch, the headroom bench and the supply
bench. The notch bench at tt (``signoff sim signoff/bakquad.toml notch
--corner tt --at speed=0,1``) read 57.6 dB at -0.462 % (speed 0) and
49.0 dB at -0.364 % (speed 1), against 55.0 dB at -0.471 % and 48.6 dB at
-0.352 % with trtol 1 in that CI run, in 759 and 721 CPU-s against 1,474
and 1,412. The flank tones moved by 0.46 dB or less and the fitted pole by
0.07 % or less. The notch frequency moves by 0.012 % or less, far inside
its row; the depth by 0.3 and 2.6 dB, inside the 10 dB to which a floor
beyond 45 dB is read (section 2.13).

With trtol 1 kept, the offset run's windows are cut from 8 to 6 samples
after the settling one (13 cycles in place of 17): refitted on the 36
waveforms of the CI run of 9949082, the second window's constant moves by
0.0043 mV at most (fast_hot, speed 0, sample 4) and by under 0.001 mV in
30 of the 36, and the two windows still agree within 0.018 mV.

The model bench's block benches (mismatch off) give the same figures for
every sample of a corner and speed, so they now run once for each and the
other samples read them (``bakquad/blocks.py``, run_once; printed as
blocks_shared). In the clean-clone CI run of 6b5637c 6 of the 36 model
runs ran them, the model bench's runs took 237 to 460 CPU-s each, the
notch bench's 691 to 787, and the whole CI run 43 min 34 s and 316
CPU-minutes on this machine, against 64 min 24 s and 457 CPU-minutes for
the run of 9949082.

2.17 CI over 40 minutes on the landing machine
----------------------------------------------

The landing of 76d06b5 (the design of 6b5637c) took 2,885 s in its CI,
1.10 times the 2,614 and 2,646 s of the two clean-clone runs on this
machine, so CI ran about 8 minutes over 40 minutes there, against the
specification's aim of 30. The benches' CPU (about 18,000 s in the run of
5bcce73) sets the time: the model bench's 36 runs 11,267 s, the notch
bench's 6 runs 4,513 s, the balance bench's 6 runs 1,350 s. What the runs
spend was measured first.

* Solver. ngspice's profile of the preset run of tt, speed 1 (``rusage
  all``, 1.5 us) gives 85 % of the analysis time to loading the devices,
  7 % to factoring and 2 % to solving the 1,510 equations. KLU (``.option
  klu``) found no operating point (a singular matrix at the internal node
  of OTA1's rppd resistor, the kit's r3_cmc model), and could not have
  saved more than the factoring. The cost follows the time points and
  their iterations.
* Where the points go. In the offset run of tt, speed 1, sample 1, 21 %
  of the accepted points lay in the slow-mode start-up before the change
  to the fast clock (4.74 us), 39 % in the twelve fast periods after it
  and before the first window, and 40 % in the windows. At speed 0 the
  2 ns step ceiling alone sets about 30 % of the points: between the
  clock edges the steps are the ceiling.

Changes, each judged on the waveforms of the 5bcce73 run or at tt:

1. The offset windows start sooner. At speed 1 the first sample is the
   third phi2 fall after the change to the fast clock, where it was the
   13th (``FIRST_FAST_CYCLE`` 27 in place of 36, and no settling period
   before the windows); at speed 0 it is the second phi2 fall of the run,
   where it was the fifth (``FIRST_SLOW_CYCLE`` 0 in place of 2). Refitted
   on the 36 waveforms of that run, windows starting there read the same
   constant as the run's last window within 0.0172 mV at speed 1 and
   0.0040 mV at speed 0, and their two windows agree within 0.0184 mV. The
   notch, supply and headroom runs start their tones and averages from the
   same cycle 0, so they too start sooner. The windows' ringing falls
   at speed 1 (ring_mv 0.41 to 0.57 mV at tt, against 0.77 to 0.94 mV),
   since the windows now lie nearer the ringing's zero crossing.
2. The step ceiling is the same fraction of a filter period at both
   speeds: 2 ns at speed 1 as before, 8 ns at speed 0
   (``deck.step_ceiling``). The offset deck of tt, speed 0, sample 1 took
   231, 211 and 199 CPU-s with ceilings of 2, 5 and 10 ns, and read
   -0.0366, -0.0323 and -0.0326 mV. At speed 1, 5 and 10 ns saved 4 % and
   moved the offset by -0.016 and +0.052 mV, so speed 1 keeps 2 ns. A
   run that stops with "timestep too small" under the 8 ns ceiling is run
   again with 2 ns (``deck.run``, with a test), since section 2.3 found
   such stalls on the clock edges with longer ceilings on an earlier
   netlist; no run here has needed it.
3. The preset's short run takes xtrtol 7: it only places the start, and
   the offset run keeps trtol 1 (section 2.16). Its CPU fell from 30 to 52
   CPU-s to 19 to 39 CPU-s at tt. It ends before the fast clock starts
   (3.07 us at speed 1), so it also takes the slow-mode ceiling of 8 ns at
   both speeds: 16.5 and 21.8 CPU-s at tt, mismatch off, with the offset
   unchanged to 0.0001 mV (``signoff sim signoff/bakquad.toml model
   --corner tt --at speed=0,1 --samples 0``).
4. The balance bench runs 12 periods and fits the drift from the fifth
   phi2 fall on, where it ran 24 and fitted from the seventh. Refitted on
   the 5bcce73 waveforms, the figures move by 0.0004 mV/mV and 0.0004 fC
   or less. At tt it read 0.0033 and -0.0762 mV/mV, 0.056 and 0.073 fC
   (speed 0 and 1) in 147 and 122 CPU-s, against 0.0034 and -0.0764 mV/mV
   in 249 and 212 CPU-s.
5. ``.ci/run`` runs the drawn blocks' configurations and the tests beside
   the whole filter's sign-off and prints their logs after it, in place of
   running them before and after it (the tests took 40 s, the
   integrator's configuration 61 to 65 s). The balance rows stand first
   among the own rows of ``signoff/bakquad.toml``, since signoff starts the
   runs in the order of the rows (the locked rows first) and the balance
   runs were the last to start.

At tt (``signoff sim signoff/bakquad.toml model --corner tt --at
speed=0,1``, six samples each, on 6 cores beside 2 other runs), the
offset run read within 0.0041 mV of the 5bcce73 run at speed 0 and
+0.0014 to +0.0141 mV from it at speed 1, in 185 to 225 CPU-s (speed 0)
and 281 to 319 CPU-s (speed 1), against 263 to 302 and 363 to 450 CPU-s.
The mismatch-free runs at every corner and both speeds (``make
offset-sources``) moved by 0.019 mV or less (section 1.10), and all 18
passed their window checks. The notch bench at tt, speed 0 read 56.8 dB at
-0.473 % in 720 CPU-s and 80,782 points, against 57.6 dB at -0.462 % in
759 CPU-s and 108,630 points: the longer ceiling saves a quarter of the
points but only 5 % of the CPU, since each longer step takes more
iterations.

Two further cuts of the notch bench were tried and dropped. With xtrtol
14 in place of 7 (tt, both speeds, on a copy of the project) the run took
552 and 556 CPU-s in place of 710 and 731, but at speed 1 the low tone moved
by 1.2 dB, the notch by 0.039 % and the fitted pole from -0.30 % to
-0.13 %: the looser step control changes the settled samples, not only
their scatter. With tones of 32 samples in place of 36 (and xtrtol 14)
the run took 517 CPU-s, but the known answers of the notch estimate on
moved notches (``tests/test_measure.py``,
test_notch_bench_estimate_on_a_moved_notch) then fail, so the record stays
at 36 samples a tone and xtrtol 7.

The tone at the reported notch (``make notch-check``, tt) read 53.6 dB at
speed 0 where the bench read 56.8 dB at -0.473 %, and 48.0 dB at speed 1
where the bench read 47.7 dB at -0.368 % (agreements -3.3 and +0.3 dB;
1,789 and 1,829 CPU-s on a machine that carried six other runs). Beyond
45 dB the depth is read to several dB (section 2.13); both lie 12 dB or
more above the 35 dB row.

The short run was checked again against a 400-period run of the same
deck (``make offset-long``, bench ``model_long``, mismatch off). At tt,
speed 1 the short run read +0.3459 mV and the long run, fitted from
period 60, 150 or 250 on, +0.3453, +0.3453 and +0.3452 mV, 0.0007 mV or
less from it; at fast_hot, speed 0 the short run read -0.5672 mV and the
long run -0.5683, -0.5683 and -0.5683 mV, 0.0011 mV or less from it,
against the 0.05 mV asked. The long runs took 4,328 and 4,356 CPU-s.

Two clean-clone CI runs on this machine (git clone beside a copy of the
shared documents, empty HOME, ``bash .ci/run``) gave the following. The
run of f7aff95 (changes 1, 2, 4 and the configurations side by side) took
2,137 s and 260.8 CPU-minutes: its notch runs started as the model's
ended (17.9 to 21.0 min) and ran 12 min each, to 33.3 min, with the
balance runs, the last to start, ending at 33.6 min. The run of 0e21d1a
(all five changes) took 1,885 s (31 min 25 s) and 232.8 CPU-minutes, exit
0, SIGNOFF OPEN for the whole filter (23 of 24 rows, integrator_balance
pending; faults 3 of 3) in 1,871 s, and SIGNOFF PASS for the integrator in
57 s beside it. Its runs, with the CPU seconds that the benches print and
the span in minutes from the first run's start:

==========  ====  ===============================  ============
Bench       Runs  CPU-s                            Span (min)
==========  ====  ===============================  ============
model       36    7,983 (152 to 315 each)          0.0 to 19.8
notch       6     4,021 (659 to 684 each)          15.9 to 30.1
noise       6     39                               19.6 to 20.1
stability   6     not printed (66 s wall in all)   20.0 to 20.7
startup     6     not printed (136 s wall)         20.6 to 21.8
supply      2     135                              21.7 to 23.1
logic       1     not printed (1 s wall)           22.7
flow        1     98                               22.7 to 24.3
balance     6     689 (103 to 131 each)            23.1 to 28.9
ota_ac      6     not printed (27 s wall)          27.4 to 27.9
clkgen      3     not printed (195 s wall)         27.8 to 29.9
==========  ====  ===============================  ============

The notch runs, which the locked rows start after the model's, now end the
sign-off: they started from 15.9 to 18.8 min and ran 11.0 to 11.5 min
each. At 1.10 times this machine's time, as the last landing ran, this
run would take about 35 minutes on the landing machine; the
specification's 30-minute aim is not met and stays in
``signoff/pending`` (ci-time).

2.18 Simulation cost on the drawn core
--------------------------------------

CI spent 208 to 233 CPU-minutes before the damped integrator and the bias
were drawn, against 180, so the whole-filter runs were made cheaper before
the extracted blocks were added. In the offset run of tt, speed 1
(mismatch off) 23,000 points were accepted and 8,500 rejected, at 4.2
iterations a point, and 46 % of the points lay before the first window
(the slow-mode start and the change to the fast clock). A run with
mismatch took the same iterations and about 20 % more CPU a point.

The step tolerances were loosened where the figures allow it. On the
deck of tt with the integrator extracted (mismatch off, each deck run
again by hand) the offset run's iterations and figures were as given in
the following table.

=====================  ===========  ===========  ===================  ===================
Setting                Iterations,  Iterations,  Offset, speed 1      Offset, speed 0
                       speed 1      speed 0      (mV)                 (mV)
=====================  ===========  ===========  ===================  ===================
reltol 1e-4, trtol 1   96,704       63,214       +0.3459              +0.1807
reltol 1e-4, trtol 2   81,569       53,437       +0.3421              +0.1814
reltol 1e-4, trtol 3   73,154       47,805       +0.3436              +0.1874
reltol 2e-4, trtol 1   80,943                    +0.3446
reltol 2e-4, trtol 2   67,673       44,715       +0.3447              +0.1813
=====================  ===========  ===========  ===================  ===================

Every whole-filter run now takes reltol 2e-4, and the offset run trtol 2
(``deck.RELTOL``, ``deck.OFFSET_XTRTOL``), which cuts its iterations by
30 %. On the drawn core (first plan's units, every corner and speed,
mismatch off) the offsets moved by 4 uV or less against reltol 1e-4 and
trtol 1, well inside the 0.05 mV to which the short run reads the
400-period run. The notch run keeps trtol 7 and takes reltol 2e-4: at tt,
speed 1 it took 19 % fewer iterations, and the notch moved from -0.3298 to
-0.3260 % (0.004 % against the 0.02 % asked), the depth from 48.5 to
47.4 dB and the tones by 0.12 dB or less.

The merged extractions drop their shorted dummies (section 1.14), and
every bench prints its CPU seconds: the command benches from their
children, the plain decks through ngspice's own count of its analyses
(``scripts/deck_cpu.py``, which leaves out parsing and the kit's model
loading), and CI prints the sum of each bench over its runs
(``scripts/bench_cpu.py``).

The first clean-clone CI run on the drawn core (commit 6dd6cb2) ended with
exit 1: at slow_cold, speed 0, sample 3 the preset's probe stopped with
"timestep too small" 0.61 ps into the run, as the operating-point ties
opened and their off resistance jumped by 18 decades. A run that stalls
there is now run again with ties of 1e12 ohm off (``deck.run``, with a
test), which with the states' swing of 0.1 V or less leak under 0.01 fC
over the longest run (an estimate); that deck then ran through.
The second run (commit 5821e3c, git clone beside a copy of the shared
documents, empty HOME, ``bash .ci/run``) ended with exit 0 in 16 min 42 s
and 113.4 CPU-minutes (112.2 user, 1.2 system), against 208 to 233
CPU-minutes before: SIGNOFF OPEN for the whole filter (24 of 25 rows,
integrator_balance open; faults 3 of 3) in 990 s, and SIGNOFF PASS for the
integrator, the damped integrator and the bias in 36 to 47 s each beside
it. The slow_cold, speed 0, sample 3 run took the softer ties. The CPU
seconds that each bench printed are given in the following table.

=============================  ====  =========  ==============
Bench                          Runs  CPU-s      One run (s)
=============================  ====  =========  ==============
model                          36    3,648      52 to 186
notch                          6     1,974      303 to 352
balance                        6     312        45 to 57
clkgen                         3     117        38 to 40
supply                         2     54         21 to 33
flow                           1     49         49
stability                      6     40         3 to 10
noise                          6     25         4 to 5
startup                        6     14         2 to 2
ota_ac, logic                  6, 1  2, 0.4
integrator, stability          6     64         4 to 22
damped, stability              6     45         4 to 12
bias, startup                  6     79         13 to 13
=============================  ====  =========  ==============

The plain decks' figures are ngspice's count of their analyses, without
parsing and model loading.

3 Logic
=======

3.1 Pin directions after mapping
--------------------------------

Yosys reported the outputs as undriven after dfflibmap, because the liberty
had not been read as cell views. ``read_liberty -lib`` before ``read_slang``
fixed it.

3.2 Missed zero-length pulses
-----------------------------

The first clock monitor of the RTL testbench waited before each check and
missed two changes of ck in one time step. The monitor now never waits.
