.. ----------------------------------------------------------------------
.. integrator.rst   charge balance of the offset-compensated integrator
.. ----------------------------------------------------------------------

=====================================
Offset-compensated integrator
=====================================

1 Circuit
=========

The undamped integrator is the offset-compensated continuous-feedback
integrator of Maloberti and Montecchi ("An offset-compensated
continuous-feedback SC integrator for biquad sections", Fig. 1). C2 stays
between the output and the summing node sn in both phases, so OTA1 is never
without feedback and its output never slews to its offset. CP and the CA
pair move the charge that the OTA offset X0 leaves on sn in one phase back
in the other. The switch schedule is given in the following table, with the
plate names of the reference paper.

============================  ==============  ==============
Element                       Phase 1         Phase 2
============================  ==============  ==============
C1a, C1b plate A              agnd            vin, vout
C1a, C1b plate B              agnd            sn
C2                            out to sn       out to sn
CP, switched plate q          sn              agnd
CA1 (sn to o1), plate o1      agnd            o2
CA2 (agnd to o2), plate o2    sn              o1
============================  ==============  ==============

The switches on sn, agnd and the o1 to o2 link open on the early phases.
Those of b, q, o1 and o2 are single NMOS devices (``nswitch``), since the
plates stay within a few mV of agnd. The signal switches of the A plates
are transmission gates. Two NMOS dummies on sn, driven by p1b, offset the
charge of the q and o2 switches (section 6).

2 Charge balance
================

Let X0 be the OTA offset, so that sn sits at agnd + X0 in both phases, and
take every voltage from agnd. The strays to agnd are Cs on the B plates of
C1 (C1 = C1a + C1b), Cq on q, and Co1 and Co2 on o1 and o2.

When o1 and o2 are joined in phase 2, their charges from phase 1
(-CA X0 on o1, (CA + Co2) X0 on o2) share out to

    vm = k X0,   k = (CA + Co2) / (2 CA + Co1 + Co2)

Charge conservation on sn from phase 1 to phase 2, with the B plates of C1
joining at zero charge and CA1 leaving with CA X0, gives

    C2 (v1[2] - v1[1]) = -((C1 + Cs) - k CA) X0

From phase 2 to the next phase 1, CP arrives with -CP v1[2] on q, CA1 with
CA (1 - k) X0 and CA2 with (CA + Co2) k X0, so that

    (C2 + CP) (v1[1]' - v1[2]) = -(CP + Cq + CA + Co2 (1 - k)) X0

The offset leaves the integrator free of drift over one clock period when
the two sum to zero:

    (C1 + Cs - k CA) / C2 + (CP + Cq + CA + Co2 (1 - k)) / (C2 + CP) = 0

Without strays on o1 and o2 (k = 1/2) this is

    CA = 2 [(C1 + Cs) (C2 + CP) + C2 (CP + Cq)] / (CP - C2)

which needs CP > C2. The text copy of the reference paper prints its eq. 3
as "CA = 2 (C1C2 + CpC2 + C2Cp)/(Cp + C2)". That reading has the opposite
sign in the denominator and, for the capacitors below, gives 6.09 pF where
the derivation above gives 6.31 pF. The derivation stands. The general condition is solved numerically
by ``bakquad.balance.balanced_ca``.

Between the phases the output steps by (k CA - C1 - Cs) X0 / C2, about
1.5 X0. The signal sees neither CP nor CA, and moves v1 by C1 / C2 times its
sample in phase 2 with no step.

3 Sizing
========

With the unit of 50.86 fF (5.77 um square, area and perimeter), C1 = 4,
C2 = 39 and CP = 129 units, the balance without strays is 126.7 units. The
stray estimates in the following table move it to 128.2 units, and the
extracted wiring of the drawing (section 5.6) to 130.2 units. The drawn
value is 133 units, for each of CA1 and CA2, set from the balance
testbench on the extracted integrator (section 4). The charge model does
not account for the last 3 units.

=========  ===========  ===========  ====================================
Stray      Estimate     Extracted    Made of
=========  ===========  ===========  ====================================
Cs         7 fF         20 fF        wiring and two 0.3 um switches
Cq         36 fF        95 fF        wiring and two 3 um switches
Co1        36 fF        69 fF        wiring and two 3 um switches
Co2        36 fF        96 fF        wiring and two 3 um switches
=========  ===========  ===========  ====================================

The extracted column holds the wiring alone, less each plate's own
capacitor, and the switches add their junctions in simulation.

A residual drift d per cycle makes the filter output return it through
C1b, so the output moves by d C2 / C1b. From the model, each 1 % of CA
error moves the output by 0.17 mV per mV of OTA1 offset, and each 1 % of CP
error by 0.08 mV.

4 Balance testbench
===================

The balance testbench (bench ``balance`` of the sign-off configuration)
runs the integrator open loop with its clock generator and bias, both inputs
at agnd and the phase-2 load of the damped integrator on v1. OTA1's
reference input is forced to agnd + 5 mV and agnd - 5 mV, and the drift of
v1 at the end of phase 2 is fitted over 18 cycles. The difference of the two
drifts removes charge injection and leaves the drift per volt of offset,
which is scaled by C2 / C1b to the filter's output offset per volt of OTA1
offset. CA is swept over 112 to 142 units and the null is interpolated
(``make balance``).

The run at tt and speed 1, on the schematic and with the dummies on sn only,
is given in the following table.

==========================================  ===============
Figure                                      Value
==========================================  ===============
CA at the null                              127.7 units
CA derived with the estimated strays        128.2 units
Null against the derived value              -0.33 %
Output offset per mV of OTA1 offset, 127    0.099 mV/mV
Same at the drawn 128 units, interpolated   -0.035 mV/mV
Output offset per mV of OTA1 offset, 120    1.04 mV/mV
Output offset per mV of OTA1 offset, 134    -0.84 mV/mV
==========================================  ===============

The slope, 0.135 mV/mV per unit, is 0.17 mV/mV per % of CA, as the charge
model predicts. Other corners and speed 0 were not run on the schematic.

On the extracted integrator CA cannot be swept, so the gain was measured
at the drawn count and converted to units with the slope above. With the
clock wiring of section 5.4, 128 units read 0.624 mV/mV at tt and speed 1
(null 132.6 units), and CA was redrawn at 133 units. The runs at 133 units
(``make balance``) are given in the following table.

==========  ======  ============  ============  ==========
Corner      Speed   Gain (mV/mV)  Null (units)  CPU
==========  ======  ============  ============  ==========
tt          1       -0.028        132.8         206 s
tt          0       +0.005        133.0         258 s
slow_cold   1       +0.133        134.0         181 s
slow_cold   0       -0.073        132.5         253 s
fast_hot    1       +0.054        133.4         160 s
fast_hot    0       +0.108        133.8         200 s
==========  ======  ============  ============  ==========

The nulls spread over 1.5 units, so no whole count meets 0.05 mV/mV at
every corner and speed. 133 units gives the lowest worst case (0.133 mV/mV
at slow_cold and speed 1), where 134 units would give 0.208 mV/mV at
slow_cold and speed 0. The spread follows the speed at slow_cold, which
points at the settling of the offset-exchange switches there rather than at
the count.

5 Drawing
=========

The integrator is drawn by ``layout/integrator.py`` (``make layout``),
which places the kit's PCells for every transistor, the cap_cmim units,
the Miller capacitor and the rppd, and wires them on a regular grid. The
device sizes sit in one table at the top of the script, so a change of
the OTA or of a switch is one edit and a redraw. The cell is 268 by
215 um (57,780 um² including the spine field).

5.1 Floorplan
-------------

The devices are placed in rows on the left, the capacitor array on the
right, and a field of Metal3 spines (one a net, 0.6 um pitch) between
them. Each row has a channel of Metal2 tracks above and below. The even
diffusion strips of a device are led up on Metal1, the odd strips and the
gate down, and each lands on its net's track, which runs to its spine.
The rows are given in the following table, from the bottom. Rows longer
than 70 um are folded.

=====================  ==============================================  ==========
Row                    Devices                                         Body
=====================  ==============================================  ==========
Gate NMOS              the NMOS of xsa1, xsa2, xra1, xra2              vss
Gate PMOS              the PMOS of the same four gates                 vdd
Second stage           m6, m6b, s6, s6d, rz                            vss
Cascode bias           mbt, mbb                                        vss
Bleed sinks            b1a to b2c, sb                                  vss
Mirror                 m3, m4 (ABBA), dummies, m4c                     vss
Input pair             m1, m2 (ABBAABBA), dummies                      tail
Tail and cascodes      m1c, m2c, mt0 to mt3, st0 to st3, mcb           vdd
Load (two rows)        ml0 to ml3, sl0 to sl3                          vdd
Miller capacitor       cc (30.6 um cap_cmim)
Offset exchange        xsq, xrq, xso2, xsm, xro1, xdq, xdo2, xrb, xsb  vss
=====================  ==============================================  ==========

Copies with m= in the netlist are drawn as one device with all their
fingers, which LVS merges back. The dummies of the pair and the mirror
have gate, source and drain on the body net and are dropped by LVS. The
folding nodes p1 and p2 are kept at the two ends of every channel and of
the spine field, because 40 fF between them cost 3 degrees of margin in
the gap.

5.2 Capacitor array
-------------------

All 438 units of C1a, C1b, C2, CP, CA1 and CA2 are one 5.77 um cap_cmim
unit at 7.6 um pitch, in an array of 23 rows by 20 columns inside a ring
of dummy units. The map is given below (printed by
``layout/integrator.py --map``): C is C2, P is CP, 1 is CA1, 2 is CA2,
a and b are C1a and C1b, and a dot is a dummy. ::

    ......................
    .aPPP222111111222PPPC.
    .bPPP222111111222PPPC.
    .bPPP222111111222PPPC.
    .aPPP222111111222PPPC.
    .CPPP222111111222PPPC.
        (15 rows as above)
    .CPPP222111111222PPP..
    .CPP.222111111222..P..
    .C...2..1.............
    ......................

Each column holds one capacitor, and the right half mirrors the left, so
every capacitor has its centroid on the vertical centre line. Spare
places are dummies at the foot of their column, so the centroids of CA1,
CA2 and CP lie within 2.6 um of each other vertically. C1a and C1b
sit at the top of the left C2 column, next to their switches. The
bottom plates that face each other across columns are out and out, out
and agnd, or agnd and sn, so no sn plate lies beside one on out.

The top plates of a column are joined by a TopMetal2 strap, which leaves
at the top edge for b, q, o1 and o2 and at the foot for sn. The ring
dummy at the top of a column is tied to its strap on both plates, and
the one at the foot of a b, q, o1 or o2 column is tied to agnd. The
bottom plates of a column are joined by a Metal3 line under them, which
leaves at the foot to a Metal4 bus. Only the C1 plates (a1, a2) use
Metal2 tracks, to the left edge of the array.

5.3 Offset-exchange plates
--------------------------

The stray capacitance of b, q, o1 and o2 moves the charge balance of
section 2, so these nets never enter a channel or the spine field. The
offset-exchange switches form the top row, level with the top edge of
the array, and their strips on these nets rise on Metal1 and Metal3
straight to one Metal4 line a net, 3 um apart, above the row and the
array. The b line is the shortest, because C1 sits in the column
nearest the row.

5.4 Clock wiring
----------------

A clock edge couples charge into sn through every femtofarad of wiring
between them, and into agnd, vin and vfb, whose level the plates sample
at the same edges. The first drawing left -1.59 fC on sn per period
(injection testbench, tt, speed 1), against -0.07 fC on the schematic.
Runs of that bench with single coupling capacitors deleted from its
extraction found 1.06 fC in the couplings from the clocks to agnd, vin and
vfb (12 to 13 fF each, between neighbouring Metal2 tracks in the
transmission-gate channels) and 0.50 fC in p1b to sn, while the loading
of the clocks by vss and vdd and the couplings between clocks moved the
charge by less than 0.04 fC.

The clock spines now stand on the left of the rows, so that no clock
track crosses the spine field, and a vss spine lies between them and the
rows. In every channel the clocks lie between two vss shield tracks. The
inner shield is drawn even where the clocks are alone in their channel,
because Magic couples two Metal2 tracks up to 8 um apart across a row of
devices. The transmission gates and the offset-exchange switches lead all
their strips up, so their channel below holds only the clocks and no
gate line crosses a signal track. The couplings before and after are
given in the following table (``signoff extract``, fF).

=============  ===========  ==========
Nets           First        Now
=============  ===========  ==========
p1b to sn      0.558        0.059
p1e to sn      0.412        0.055
p2e to sn      0.227        0.014
p1e to out     3.68         0.077
p1b to agnd    9.46         under 0.01
p1e to vfb     12.4         under 0.01
p1eb to vfb    12.2         under 0.01
p2 to vin      13.35        0.024
p2b to vin     13.40        0.043
=============  ===========  ==========

The charge left on sn is given in the following table (injection
testbench, extracted integrator, CA at 133 units).

==========  ======  ===========  =================  ==========
Corner      Speed   Charge       Output offset      CPU
==========  ======  ===========  =================  ==========
tt          1       -0.158 fC    -1.55 mV           76 s
tt          0       -0.167 fC    -1.64 mV           93 s
slow_cold   1       -0.121 fC    -1.19 mV           81 s
slow_cold   0       -0.118 fC    -1.16 mV           97 s
fast_hot    1       -0.236 fC    -2.32 mV           74 s
fast_hot    0       -0.282 fC    -2.77 mV           100 s
==========  ======  ===========  =================  ==========

The runs are ``signoff sim signoff/bakquad.toml injection`` at each corner
and speed with ``--samples 0``. The charge is still 0.05 to 0.21 fC more
negative than the schematic's (-0.22 to +0.07 fC). With every wiring
capacitor of the first drawing deleted the bench read 0.0002 fC at tt and
speed 1, and with every capacitor that touches a clock deleted it read
-0.16 fC, so the rest comes from wiring that does not touch a clock. Its
source has not been found.

5.5 Wiring and ties
-------------------

Ties are ptap1 and ntap1 cells (1 um square) at both ends of every row and
at most 15 um apart, so every N+ area outside a well is well within the
20 um of LU.b, which the kit's deck checks. Port labels are on the
spines, on Metal3.

5.6 Results
-----------

The figures below are from ``signoff run signoff/integrator.toml -j 1``
on the extracted layout (capacitance only), with CA at 133 units and the
clock wiring of section 5.4. The whole run took 74 s and 71 CPU-s.

====================================  =================
Check                                 Result
====================================  =================
DRC, kit deck                         0 errors
LVS, Magic and netgen                 match
Wiring capacitance, extracted         2,406 fF
Planted fault (a CA1 unit left out)   caught by LVS
====================================  =================

The phase margin of OTA1 on the extracted integrator, worst of phase 1,
phase 2 and the gap, is given in the following table. The loop gain at
1 kHz is 74.7 dB or more in every run, and the worst loop is the gap in
every run.

==========  ========  ========
Corner      Speed 0   Speed 1
==========  ========  ========
tt          61.7 deg  64.5 deg
slow_cold   64.5 deg  66.6 deg
fast_hot    58.8 deg  63.0 deg
==========  ========  ========

The extracted margin is 3 to 5 degrees under the schematic's (section 1.3
of the design notes), mostly from the wiring on the OTA's internal nodes.

The extracted capacitance of the plates is given in the following table,
in fF (``signoff extract`` of the drawing with CA at 133 units, then
summed by net pair). Magic adds about 0.55 fF a unit between the two
plates of each cap_cmim beside the device itself, so q to out holds 71 fF
of CP, o1 to sn 73 fF of CA1, o2 to agnd 73 fF of CA2 and sn to out 21 fF
of C2. These scale with the capacitors and move all ratios by less than
0.1 %.

=====  =====  =====  =====  =====  =====  =====  =====  =====
Net    Total  agnd   out    vss    q      o1     o2     sn
=====  =====  =====  =====  =====  =====  =====  =====  =====
b      19.7   0.8    0.2    10.0   5.3    0.0    0.0    1.1
q      166.0  5.7    70.5   27.6   \-     0.9    31.5   24.3
o1     141.8  5.8    0.0    28.7   0.9    \-     33.4   72.9
o2     169.4  75.2   2.0    24.8   31.5   33.4   \-     2.5
sn     448.6  124.8  24.9   183.1  24.3   72.9   2.5    \-
=====  =====  =====  =====  =====  =====  =====  =====  =====

Less the own-plate terms, the strays are 20 fF on b, 95 fF on q, 69 fF
on o1 and 96 fF on o2, against 7, 36, 36 and 36 fF estimated in section
3. The coupling from out is 25 fF to sn (1.2 % of C2) and under 0.05 fF
to o1.

.. figure:: integrator_layout.png

   The drawn integrator (``make layout-plot``, from the GDS of the run
   above): device rows on the left, spines, capacitor array on the right,
   and the Metal4 lines of b, q, o1 and o2 along the top.


6 Charge injection and offset budget
====================================

Each switch that opens or closes on sn, or on a plate that later joins sn,
moves channel and overlap charge. The charge reaches C2 in full while q and
o2 are off sn, and C2 / (C2 + CP) = 0.232 of it while they are on sn, since
CP takes the rest away when q leaves. A switch on a plate therefore leaves
part of its charge on C2 each period, and a dummy on sn that takes its
charge 1 ns after q and o2 have left sn (p1 falling) and returns it 1 ns
after they have joined it (p1 rising) leaves 0.77 of its own charge with
the opposite sign. The dummies are sized so that the two cancel.

The share of each switch was measured on the integrator alone (injection
bench, schematic, tt, speed 1, no mismatch) by widening that switch by
25 % and scaling the change by four. The shares are given in the following
table, with the total that the bench reads (Q, and Q / C1b at the output).

=========================  =========  =================================
Switch                     Width      Charge left on C2 a period (fC)
=========================  =========  =================================
xsq (q to sn)              3 um       +1.35
xrq (q to agnd)            3 um       +0.61
xso2 (o2 to sn)            3 um       +2.67
xro1 (o1 to agnd)          3 um       +1.30
xsm (o1 to o2)             3 um       -1.98
xsb (b to sn)              0.3 um     -0.44
xrb (b to agnd)            0.3 um     +0.42
xdq, xdo2 (dummies)        1.47 um    -1.91 each
xra1, xra2 (A plates)      TG 0.5 um  -0.18 both
xsa1, xsa2 (A plates)      TG 1 um    0.00 both
Sum of the shares                     -0.08
Measured total                        -0.007 (-0.07 mV)
=========================  =========  =================================

The measured total at each corner and speed is given in section 1.6 of the
design notes: -0.2 to +0.7 mV, except -2.2 mV at fast_hot and speed 0.
The dummies were sized from the shares at tt (0.98 of half their switches'
width), and the shares of every switch scale alike over the corners (0.82
at slow_cold, 1.24 at fast_hot with 4 um switches), so that the sum stays
small without a trim per corner.

The spread over six mismatch seeds (tt, speed 0, schematic) and its sources,
found by switching the kit's mismatch off (mm_ok = 0) in one block at a
time (scripted runs of the injection deck on the cells of
``build/runs/ib_a4``), are given in the following table.

===========================  ===============  ==========
Mismatch on                  Mean (mV)        Sigma (mV)
===========================  ===============  ==========
Every block                  -0.17            0.32
All but the clock generator  +0.01            0.35
All but the switches         -0.20            0.18
All but the OTAs             -0.19            0.11
All but the capacitors       -0.25            0.61
===========================  ===============  ==========

With six seeds a sigma is known to about 30 %, so only the large steps
count. The clock generator no longer sets the spread (4.15 mV sigma before
the change). The largest part comes with OTA1's offset through the balance
gain (-0.14 mV/mV at 128 units on the schematic), and the switches' own
mismatch gives most of the rest. Without the capacitors' mismatch one seed
read -1.38 mV, which six seeds cannot resolve.

The budget for \|mean\| + 3 sigma of 3 mV at the output is given in the
following table against the schematic's figures.

===================================  ==========  ==============================
Part                                 Budget      Schematic
===================================  ==========  ==============================
Charge left on sn, systematic        0.8 mV      -0.2 to +0.7 mV, -2.2 mV at
                                                 fast_hot and speed 0
Its mismatch, 3 sigma                0.6 mV      0.5 mV (switches)
OTA1 offset through the balance,     0.5 mV      0.3 mV at 0.14 mV/mV
3 sigma                                          (2 mV offset sigma)
Finite gain                          0.2 mV      not measured apart
Margin                               0.9 mV
===================================  ==========  ==============================

The drawn integrator adds wiring coupling from the clocks to sn and the
plates, which the schematic does not have, and its figures are in
section 5.

7 Offset decomposition
======================

The whole filter's output offset with the kit's mismatch off was split into
its causes at every corner and speed on one netlist: the sign-off
configuration's cells, with the drawn integrator extracted and CA at 133
units. Every term is given in mV at the filter's output. A charge Q left
on sn each period counts as Q / C1b (0.1 fC is 0.98 mV), and a step of the
damped output after C1b's sampling counts as it is. Every run was made
with ``--samples 0`` and the kit's sections loaded without mismatch.

7.1 OTA1's systematic offset
----------------------------

The ``ota_offset`` bench closes the ota cell to unity gain with its
reference at agnd and the bias and full and fullb levels of the speed, so
that its output sits at agnd plus the offset, as OTA1's does in the
integrator. The printed figure (ota_offset_mv) is sn less ref, so a
reference at agnd less this figure puts sn at agnd. OTA1 in the drawing is
the same cell, and the extracted integrator's operating point does not
converge with sn closed to out. With its reference moved by the cell's
offset, the extracted integrator's sn sat within 4 uV of agnd 1 ns before
p2e falls in every run of section 7.3. The offsets are given in the
following table (``signoff sim signoff/bakquad.toml ota_offset --corner
tt,slow_cold,fast_hot --at speed=0,1 --samples 0``, schematic).

================  ======  ======  ============  ============  ===========  ===========
Figure            tt, 1   tt, 0   slow_cold, 1  slow_cold, 0  fast_hot, 1  fast_hot, 0
================  ======  ======  ============  ============  ===========  ===========
OTA1 offset (mV)  -0.742  +0.687  -0.627        +0.248        -1.249       +1.655
================  ======  ======  ============  ============  ===========  ===========

7.2 Charge on sn with the offset removed
----------------------------------------

The ``injection_nulled`` bench is the injection testbench of section 5.4
with OTA1's reference moved by the offset of section 7.1, so that only
charge is left on sn. The charge is given in the following table beside
the injection testbench as it stands. Their difference is OTA1's offset
through the balance gain. The runs are ``signoff sim
signoff/bakquad.toml injection_nulled`` and ``injection``, each with
``--corner tt,slow_cold,fast_hot --at speed=0,1 --samples 0`` (extracted
integrator).

=======================  ======  ======  ============  ============  ===========  ===========
Figure                   tt, 1   tt, 0   slow_cold, 1  slow_cold, 0  fast_hot, 1  fast_hot, 0
=======================  ======  ======  ============  ============  ===========  ===========
Offset removed (fC)      -0.159  -0.167  -0.112        -0.116        -0.229       -0.300
Offset removed (mV)      -1.57   -1.64   -1.10         -1.14         -2.25        -2.95
As it stands (fC)        -0.158  -0.167  -0.121        -0.117        -0.236       -0.282
As it stands (mV)        -1.55   -1.64   -1.19         -1.15         -2.32        -2.77
OTA1 offset term (mV)    +0.02   +0.00   -0.09         -0.02         -0.07        +0.18
CPU, offset removed (s)  129     166     141           169           137          161
=======================  ======  ======  ============  ============  ===========  ===========

With the offset removed the charge is -0.112 to -0.300 fC, -1.10 to
-2.95 mV at the output. OTA1's offset through the balance gain is -0.09 to
+0.18 mV, the offsets of section 7.1 times the balance gains of section 4
(for example +1.655 mV times +0.108 mV/mV at fast_hot, speed 0). The
injection testbench as it stands reads the charges of section 5.4 again,
within 0.001 fC.

7.3 Damped integrator, input source and read step
-------------------------------------------------

The ``decomposition`` bench runs the open-loop integrator of
``bakquad/openloop.py`` with OTA1's reference nulled as above, 12 clock
periods a run, and fits v1 read 1 ns before p2e falls over periods 4 to 12.
Each run adds one path to the run before, and each term is the change of
the output offset from the run before. The runs are given in the
following table.

=============  ===========================================================
Run            Integrator and load
=============  ===========================================================
alone          the phase-2 branch of Cb on v1 (the injection testbench),
               vin on agnd
paths apart    the damped integrator added on a second clock generator
               from the same ck, with its agnd and vin on their own 100 ohm
               source and its v1 input on another; the Cb branch stays
clock load     the damped integrator on the integrator's clock generator
agnd gates     its agnd and vin on the shared agnd
Cb branch      its v1 input on v1, in place of the Cb branch
input source   vin of both integrators from its own source through
               1 kohm, as in the whole-filter benches
=============  ===========================================================

The last run is also read at three later instants of each period: midway
between p2e's and p2's falls, 0.1 ns after p2 falls, and at phi2's fall,
0.25 ns after p2's. Each read is the damped output's mean move from 1 ns
before p2e falls, and the one at phi2's fall is the read step that the
whole filter's offset holds. The terms are given in the following table
(``signoff sim signoff/bakquad.toml decomposition --corner
tt,slow_cold,fast_hot --at speed=0,1 --samples 0``, extracted integrator),
with the OTA term of section 7.2. The whole filter's mean is from
``signoff sim signoff/bakquad.toml model --samples 0 --corner
tt,slow_cold,fast_hot --at speed=0,1 -j 1`` (transistor_offset_mv,
extracted integrator, one run with the mismatch off).

======================  =====  =====  ============  ============  ===========  ===========
Term                    tt, 1  tt, 0  slow_cold, 1  slow_cold, 0  fast_hot, 1  fast_hot, 0
======================  =====  =====  ============  ============  ===========  ===========
Charge on sn, alone     -1.55  -1.63  -1.09         -1.12         -2.22        -2.90
OTA1 offset term        +0.02  +0.00  -0.09         -0.02         -0.07        +0.18
Damped, paths apart     +0.00  -0.00  -0.00         -0.00         +0.01        +0.00
Clock load              +0.01  +0.01  +0.01         +0.01         +0.01        +0.01
agnd gates              -0.93  -0.95  -0.57         -0.59         -1.29        -1.31
Cb branch on v1         +0.04  +0.03  -0.01         +0.03         +0.04        +0.03
1 kohm input source     +0.34  +0.37  +0.21         +0.23         +0.49        +0.54
Read step, phi2's fall  -0.33  -0.48  -0.12         -0.22         -0.62        -0.81
Sum                     -2.40  -2.64  -1.66         -1.69         -3.65        -4.26
Whole filter, mean      -2.62  -2.94  -1.51         -1.80         -4.03        -4.71
Whole filter less sum   -0.21  -0.30  +0.15         -0.11         -0.37        -0.45
CPU, decomposition (s)  608    891    712           842           681          812
======================  =====  =====  ============  ============  ===========  ===========

The run with the damped integrator's paths apart reads within 0.01 mV of
the integrator alone, and its clock load moves the offset by 0.01 mV in
every case, so separate clock drivers would remove nothing. Its largest
term is its agnd gates, -0.57 to -1.31 mV, where the charge that its
switches move on agnd returns through agnd's 100 ohm source while the
integrator's plates sample agnd. Its Cb branch on v1 adds -0.01 to
+0.04 mV to the branch alone. The input source term, +0.21 to +0.54 mV,
has two parts (section 7.4): vin taken off agnd onto a stiff source moves
the offset by +0.34 to +0.78 mV, and its 1 kohm against 1 ohm by -0.11 to
-0.29 mV.

The whole filter less the sum is -0.45 to +0.15 mV. It holds what closing
the loop adds (C1b's plate on vout, which the open-loop runs hold at
agnd), which was not split further. The decomposition bench (12 periods,
read 1 ns before p2e falls) and the injection testbench (24 periods, read
on phi2's fall) give the integrator alone within 0.05 mV of each other.

Of the whole filter's -1.51 to -4.71 mV, the integrator's own charge is
-1.09 to -2.90 mV, the damped integrator's agnd gates -0.57 to -1.31 mV
and the read step -0.12 to -0.81 mV, while the input source gives back
+0.21 to +0.54 mV. OTA1's offset, the clock load and the Cb branch are
each within 0.2 mV in every case.

7.4 Read step and drift by path
-------------------------------

The input source run, with the sources as in the filter (1 kohm on vin,
100 ohm on agnd), was repeated with the input source made 1 ohm and,
apart, with agnd's source made 1 ohm. The damped output's reads and the
drift of each run are given in the following table, in mV at the output
(the same bench runs).

====================================  =====  =====  ============  ============  ===========  ===========
Sources, figure                       tt, 1  tt, 0  slow_cold, 1  slow_cold, 0  fast_hot, 1  fast_hot, 0
====================================  =====  =====  ============  ============  ===========  ===========
As in the filter, between p2e and p2  +0.06  -0.01  +0.03         -0.01         +0.10        +0.00
As in the filter, after p2 falls      -0.54  -0.64  -0.21         -0.29         -0.89        -1.02
As in the filter, phi2's fall         -0.33  -0.48  -0.12         -0.22         -0.62        -0.81
As in the filter, drift               -2.10  -2.16  -1.46         -1.45         -2.96        -3.63
Input 1 ohm, between p2e and p2       +0.02  +0.00  +0.01         +0.00         +0.03        +0.00
Input 1 ohm, after p2 falls           +0.01  +0.01  +0.03         +0.02         -0.01        -0.00
Input 1 ohm, phi2's fall              +0.02  +0.01  +0.02         +0.01         +0.01        +0.01
Input 1 ohm, drift                    -1.87  -1.98  -1.31         -1.34         -2.68        -3.39
agnd 1 ohm, between p2e and p2        -0.01  -0.03  -0.01         -0.03         -0.00        -0.03
agnd 1 ohm, after p2 falls            -0.61  -0.70  -0.33         -0.39         -0.91        -1.05
agnd 1 ohm, phi2's fall               -0.38  -0.52  -0.15         -0.24         -0.68        -0.87
agnd 1 ohm, drift                     -0.63  -0.70  -0.35         -0.34         -1.40        -2.10
====================================  =====  =====  ============  ============  ===========  ===========

With the input source at 1 ohm every read is within 0.03 mV, and with
agnd's source at 1 ohm the read at phi2's fall moves by under 0.07 mV, so
the read step comes by vin. It arrives as p2 falls (-0.21 to -1.02 mV
0.1 ns later), and part of it has returned by phi2's fall. With agnd's
source at 1 ohm the drift is -0.34 to -2.10 mV, against -1.45 to
-3.63 mV with 100 ohm, so agnd's source carries 1.1 to 1.6 mV of the
open-loop offset, the damped integrator's agnd gates included.

7.5 Wiring term
---------------

The deletion runs of section 5.4 were continued over the wiring capacitors
that touch no clock. Each group below was deleted from a copy of the
extracted netlist (``bakquad.extracted.without_couplings``), a copy of the
sign-off configuration was pointed at it, and the ``injection_nulled``
bench was run at tt, speed 1 and at fast_hot, speed 0. A group's share is
the charge with it less the charge without it. The plate-to-plate and
plate-to-sn couplings come first, then the strays of the plates and of sn
to vss and agnd, and the capacitance that Magic adds between the two
plates of each unit (section 5.6). The runs are given in the following
table, in fC (extracted integrator, scratch copies outside CI).

=========================================  ===========  ===========  ===========  ===========  ===========
Deleted                                    fF           tt, 1        Share        fast_hot, 0  Share
=========================================  ===========  ===========  ===========  ===========  ===========
none                                                    -0.159                    -0.300
q to o2                                    31.5         -0.161       +0.002       -0.302       +0.002
o1 to o2                                   33.4         -0.164       +0.004       -0.306       +0.006
q to sn                                    24.3         -0.160       +0.000       -0.300       -0.000
b to q                                     5.3          -0.159       -0.000       -0.299       -0.001
o2 to sn, b to sn, o1 to q                 4.4          -0.160       +0.001       -0.301       +0.001
sn to OTA1's tail and folding nodes        12.9         -0.159       -0.000       -0.300       -0.000
all of the above                           112          -0.166       +0.006       -0.308       +0.008
b, q, o1 to vss and agnd, o2 to vss        103          -0.158       -0.001       -0.299       -0.001
q to out, o1 to sn, o2 to agnd, sn to out  244          -0.162       +0.002       -0.304       +0.004
sn to vss and agnd                         308          -0.169       +0.010       -0.324       +0.024
every capacitor that touches no clock      2,349        -0.037       -0.122       \-           \-
every wiring capacitor                     2,406        -0.010       -0.150       \-           \-
=========================================  ===========  ===========  ===========  ===========  ===========

The last two rows hold less than half of Magic's wiring, which signoff
refuses as an extraction, so they were run by the same bench outside
signoff, on the header and cells of the tt run with the integrator
replaced. With every wiring capacitor deleted the bench reads -0.010 fC,
close to the schematic's -0.007 fC (section 6), so the wiring term at tt,
speed 1 is the wiring's own -0.150 fC. The 57 fF that touch a clock carry
-0.027 fC of it and the wiring that touches no clock -0.122 fC. None of
the first ten groups carries more than 0.024 fC (0.24 mV), and the plate
couplings together carry +0.006 and +0.008 fC, of the opposite sign. The
term therefore lies in the wiring that these groups leave out (about
1,580 fF on the OTA's internal nodes, the A plates, the supplies and the
bias lines), which was not split further, and the drawing was left as it
is. The last two rows were not run at fast_hot, speed 0.

7.6 After the changes
---------------------

The decomposition was run again on the netlist that closes the offset:
phi2 ahead of p2e and the damped integrator's plate-B releases on p2d
(design notes 1.9), OTA1's reference taken from agnd in the open-loop
decks (design notes 1.11), and the dummies on sn at 1.37 um, redrawn and
extracted (design notes 1.10). The terms are given in the following table
in mV at the output, with the whole filter's mean with the mismatch off
(``signoff sim signoff/bakquad.toml decomposition`` and ``model``, each
with ``--samples 0 --corner tt,slow_cold,fast_hot --at speed=0,1``,
extracted integrator). The OTA1 offset row is the ``ota_offset`` figure
at OTA1's input, which the runs remove from the reference.

========================  =======  =======  ==============  ==============  =============  =============
Term                      tt, 1    tt, 0    slow_cold, 1    slow_cold, 0    fast_hot, 1    fast_hot, 0
========================  =======  =======  ==============  ==============  =============  =============
OTA1 offset (at input)    -0.742   +0.687   -0.627          +0.248          -1.249         +1.655
Charge on sn, alone       +0.66    +0.55    +0.68           +0.65           +0.48          -0.24
Damped, paths apart       -0.00    -0.00    -0.01           -0.01           -0.00          -0.00
Clock load                +0.00    +0.00    +0.00           +0.00           +0.00          +0.01
agnd gates                -0.69    -0.75    -0.42           -0.46           -0.91          -0.99
Cb branch on v1           +0.01    -0.00    -0.01           -0.00           +0.00          -0.00
1 kohm input source       +0.29    +0.33    +0.17           +0.20           +0.39          +0.45
Read step, phi2's fall    +0.00    +0.00    -0.00           -0.00           +0.00          +0.00
Sum                       +0.27    +0.13    +0.41           +0.38           -0.03          -0.78
Whole filter, mean        +0.34    +0.18    +0.60           +0.40           -0.10          -0.57
Whole filter less sum     +0.07    +0.05    +0.19           +0.02           -0.07          +0.22
CPU, decomposition (s)    821      980      782             917             802            983
========================  =======  =======  ==============  ==============  =============  =============

The read step at phi2's fall is gone (under 1 uV), and the read 0.1 ns
after p2's fall still moves by -0.23 to -1.04 mV, which is now after the
next stage's sample. The smaller dummies leave the integrator alone at
+0.48 to +0.68 mV, except -0.24 mV at fast_hot, speed 0, which with the
damped integrator's agnd gates (-0.42 to -0.99 mV) and the input source
(+0.17 to +0.45 mV) sums to within 0.22 mV of the whole filter. The runs
took 780 to 980 CPU-s each on a machine that carried other runs.

The balance testbench, run on the same netlist (``signoff sim
signoff/bakquad.toml balance --samples 0 --corner tt,slow_cold,fast_hot
--at speed=0,1``), gives the figures in the following table. The charge
left on sn is now within the +-0.1 fC of its row at every corner and
speed. The balance gain is not: with OTA1's reference taking agnd's kicks
as in the filter, the null at slow_cold, speed 1 moved from 134.0 to 131.2
units, and no whole count meets 0.05 mV/mV at every corner and speed. Its
term in the whole filter's offset (section 7.2 offsets times these gains)
is 0.2 mV or less.

==========  ======  ============  ============  ============  ==========
Corner      Speed   Gain (mV/mV)  Null (units)  Charge (fC)   CPU
==========  ======  ============  ============  ============  ==========
tt          1       -0.076        132.4         +0.073        230 s
tt          0       +0.003        133.0         +0.056        278 s
slow_cold   1       -0.244        131.2         +0.084        228 s
slow_cold   0       -0.069        132.5         +0.064        283 s
fast_hot    1       +0.067        133.5         +0.041        216 s
fast_hot    0       +0.105        133.8         -0.007        272 s
==========  ======  ============  ============  ============  ==========

7.7 With the damped integrator drawn
------------------------------------

The decomposition was run again with the damped integrator and the bias
drawn and extracted, the damped integrator's units doubled (design notes
1.13) and its release delay sized for the drawn lines (design notes
1.15), with the same command and settings as section 7.6. The terms are
given in the following table in mV at the output, with the whole
filter's mean with the mismatch off (``model --samples 0``, same
netlist).

========================  =======  =======  ==============  ==============  =============  =============
Term                      tt, 1    tt, 0    slow_cold, 1    slow_cold, 0    fast_hot, 1    fast_hot, 0
========================  =======  =======  ==============  ==============  =============  =============
OTA1 offset (at input)    -0.742   +0.687   -0.627          +0.248          -1.249         +1.655
Charge on sn, alone       +0.66    +0.55    +0.68           +0.65           +0.49          -0.24
Damped, paths apart       -0.00    -0.00    -0.01           -0.00           +0.00          -0.00
Clock load                +0.07    +0.08    +0.06           +0.07           +0.06          +0.07
agnd gates                -0.17    -0.17    -0.04           -0.05           -0.33          -0.35
Cb branch on v1           +0.07    +0.06    +0.02           +0.04           +0.06          +0.06
1 kohm input source       -0.01    -0.03    -0.08           -0.08           +0.07          +0.07
Read step, phi2's fall    +0.00    +0.00    -0.00           -0.00           +0.00          +0.00
Sum                       +0.62    +0.49    +0.64           +0.63           +0.35          -0.39
Whole filter, mean        +0.68    +0.52    +0.84           +0.66           +0.26          -0.19
Whole filter less sum     +0.06    +0.04    +0.21           +0.03           -0.09          +0.20
CPU, decomposition (s)    276      342      276             340             287            347
========================  =======  =======  ==============  ==============  =============  =============

Two terms moved by more than 0.3 mV from section 7.6. The agnd gates
term fell from -0.42 to -0.99 mV to -0.04 to -0.35 mV (by 0.38 to
0.64 mV), and the input source's term from +0.17 to +0.45 mV to -0.08 to
+0.07 mV (by 0.25 to 0.38 mV). The source's term follows vin's load: the
charge that C1a's switch releases on vin at p2's fall kicks vin through
the 1 kohm source, and Ci, which loads vin, is now twice as large. The
agnd gates' term fell with the drawing and the doubled units together.
The runs did not separate the two, and the term was not traced further.
The drawn wiring adds the clock load and Cb branch terms (+0.02 to
+0.08 mV each, 0.01 mV or less on the schematic). The whole
filter's mean is +0.26 to +0.84 mV and -0.19 mV at fast_hot, speed 0,
within the ±1 mV target of the offset closure at every corner and speed.
