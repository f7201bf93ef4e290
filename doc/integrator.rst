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
Each switch on sn has a half-size transmission-gate dummy driven in
antiphase.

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
stray estimates in the following table move it to 128.2 units. The drawn
value is 128 units, for each of CA1 and CA2, the null that the balance
testbench finds (section 4).

=========  ===========  ==========================================
Stray      Estimate     Made of
=========  ===========  ==========================================
Cs         7 fF         wire estimate and two 0.3 um switches
Cq         36 fF        wire estimate and two 4 um switches
Co1, Co2   36 fF each   wire estimate and two 4 um switches
=========  ===========  ==========================================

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
model predicts. Other corners and speed 0 have not been run.

5 Drawing
=========

The integrator is drawn by ``layout/integrator.py`` (``make layout``),
which places the kit's PCells for every transistor, the cap_cmim units,
the Miller capacitor and the rppd, and wires them on a regular grid. The
device sizes sit in one table at the top of the script, so a change of
the OTA or of a switch is one edit and a redraw. The cell is 268 by
198 um (53,044 um² including the spine field).

5.1 Floorplan
-------------

The devices are placed in rows on the left, the capacitor array on the
right, and a field of Metal3 spines (one a net, 0.6 um pitch) between
them. Each row has a channel of Metal2 tracks above and below. The even
diffusion strips of a device are led up on Metal1, the odd strips and the
gate down, and each lands on its net's track, which runs to its spine.
The rows are given in the following table, from the bottom.

=================  =========================================  ==========
Row                Devices                                    Body
=================  =========================================  ==========
Switch NMOS        the NMOS of all 14 transmission gates      vss
Switch PMOS        the PMOS of all 14 transmission gates      vdd
Second stage       m6, mb, rz                                 vss
Mirror             m3, m4 (ABBA), m3c, m4c (CDDC), dummies    vss
Input pair         m1, m2 (ABBAABBA), dummies                 tail
PMOS cascodes      m1c and m2c, each in a well of its own     p1, p2
Tail               mt0 to mt3, st0 to st3, mcb                vdd
Load (two rows)    ml0 to ml3, sl0 to sl3                     vdd
Miller capacitor   cc (30.6 um cap_cmim)                      
=================  =========================================  ==========

Copies with m= in the netlist are drawn as one device with all their
fingers, which LVS merges back. The dummies of the pair and the mirror
have gate, source and drain on the body net and are dropped by LVS.

5.2 Capacitor array
-------------------

All 428 units of C1a, C1b, C2, CP, CA1 and CA2 are one 5.77 um cap_cmim
unit at 7.6 um pitch, in an array of 22 rows by 20 columns inside a ring
of dummy units. The map is given below (printed by
``layout/integrator.py --map``): C is C2, P is CP, 1 is CA1, 2 is CA2,
a and b are C1a and C1b, and a dot is a dummy. ::

    ......................
    .a221112PPP.PPP21112C.
    .b221112PPP.PPP21112C.
    .C221112PPP.PPP21112C.
    .C221112PPP.PPP21112C.
    .C221112PPP.PP221112C.
    .C221112PPPPPP221112C.
    .C221112PPPPPP221112C.
    .C221112PPPPPP221112C.
    .C221122PPPPPP221112C.
    .C221122PPPPPP221112C.
    .C211122PPPPPP221112C.
    .C211122PPPPPP221112C.
    .C211122PPPPPP221122C.
    .C211122PPPPPP221122C.
    .C211122PPPPPP211122C.
    .C211122PPPPPP211122C.
    .C211122PP.PPP211122C.
    .C211122PP.PPP211122C.
    .C21112PPP.PPP211122C.
    .C21112PPP.PPP211122b.
    .C21112PPP.PPP211122a.
    .C21112PPP.PPP211122..
    ......................

The right half is the left half turned by 180 degrees, so C2, CP, CA1
and CA2 share one centroid, and a linear gradient moves no ratio. Odd
counts give their extra unit to the two halves in turn, and the spare
places are dummies at the column ends. CA2 lies on both sides of CA1,
so no CA1 unit sits beside a unit whose bottom plate is on out. CA1's
bottom plate o1 floats in phase 2, and charge coupled into it from out
reaches sn through CA1 as if C2 were larger.

The top plates are joined on one TopMetal2 strap a column. A column
holds at most two top-plate nets, the upper leaving at the top edge and
the lower at the bottom, through a via stack that also ties the end
dummy to that net on both plates. The bottom plates are joined on Metal2
tracks under each row, 2.6 um below the plates, under a Metal3 sheet on
agnd that is opened only at the via stacks.

5.3 Wiring and ties
-------------------

The nets that hold summing-node charge in either phase (sn, b, q, o1,
o2) are kept together in every channel, edge bus and the spine field,
and an agnd track separates them from signals and clocks. The ties are
ptap1 and ntap1 cells (1 um square) at both ends of every row and at
most 15 um apart, so every N+ area outside a well is well within the
20 um of LU.b, which the kit's deck checks.

5.4 Results
-----------

The figures below are from ``make layout``, which runs
``signoff run signoff/integrator.toml`` on the extracted layout
(capacitance only). The whole run took 37 s and 89 CPU-s on two
cores.

====================================  =================
Check                                 Result
====================================  =================
DRC, kit deck with extra rules        0 errors
LVS, Magic and netgen                 match
Wiring capacitance, extracted         4,343 fF
Planted fault (a CA1 unit left out)   caught by LVS
====================================  =================

The phase margin of OTA1 on the extracted integrator, worst of phase 1,
phase 2 and the gap, is given in the following table.

==========  ========  ========
Corner      Speed 0   Speed 1
==========  ========  ========
tt          69.4 deg  72.5 deg
slow_cold   70.3 deg  74.1 deg
fast_hot    open      71.7 deg
==========  ========  ========

At fast_hot and quarter bias the loop gain at 1 kHz is 54.4 dB, under
the 60 dB that the bench asks of a defined operating point, so the row
stays open there (the OTA gain at fast_hot is a known open item).

The extracted strays that bear on the transfer and on the charge balance
are given in the following table (``signoff extract``).

===========================  ==========  ===================================
Nets                         Extracted   Effect
===========================  ==========  ===================================
sn to out                    18.7 fF     adds 1.0 % to C2
o1 to out                    32.7 fF     adds about 16 fF to C2 in phase 2
q to out                     87.9 fF     adds 1.4 % to CP
sn to o1                     71.9 fF     adds 1.1 % to CA1
sn to o2                     99.9 fF     adds 1.6 % to CA1 in phase 2
o1 to everything             959 fF      Co1, 672 fF of it to agnd
o2 to everything             443 fF      Co2
sn or b to a1, a2, vin, vfb  2.1 fF      at most, each pair
===========================  ==========  ===================================

The strays on o1 and o2 are far above the estimates of section 3, so the
null of the balance moves. The balance testbench has not yet been run on
the extracted integrator, and the drawn CA is still the 128 units of the
schematic.

.. figure:: integrator_layout.png

   The drawn integrator (``make layout-plot``, from the GDS of the run
   above): device rows on the left, spines, capacitor array on the right.
