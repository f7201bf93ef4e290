.. ----------------------------------------------------------------------
.. damped_layout.rst   drawing of the damped integrator
.. ----------------------------------------------------------------------

=========================
Damped integrator drawing
=========================

1 Drawing
=========

The damped integrator is drawn by ``layout/damped.py`` (``make
build/layout/damped.gds``). The script holds the damped integrator's own
tables (its transmission gates, the plate-B release delay and the port
nets of OTA2) and takes everything else from the integrator's drawing
script: the kit's PCells, the rows and their channels, the spine field,
OTA1's rows and the capacitor array with its ring of dummies. OTA2 is
therefore drawn exactly as OTA1, with its input pair and mirror
interdigitated between dummies (integrator note, section 5.1), and its
non-inverting input on agnd. The cell is 217.9 by 217.7 um (47,428 um²).

The rows are given in the following table, from the bottom.

=====================  ==============================================  ==========
Row                    Devices                                         Body
=====================  ==============================================  ==========
Switch NMOS            NMOS of xsab, xrab, xsae, xrae, xrx, xsx, xdx,  vss
                       and of the release delay
Switch PMOS            PMOS of the same gates and of the delay         vdd
OTA2                   the rows of OTA1 and its Miller capacitor       as OTA1
=====================  ==============================================  ==========

The delayed phases p2dn, p2d and p2db are routed as the clock phases
are, between vss shields and on spines left of the rows, since the
switches of x and of Ce's A plate run on them.

2 Capacitor array
=================

D, Ci, Cb and Ce are made of the 5.77 um cap_cmim unit at 7.6 um pitch,
in one array of 24 rows by 13 columns inside a ring of dummy units. The
unit counts are read from ``bakquad/capacitors.py``, so a change of a
count is a redraw. The map is given below (printed by
``layout/damped.py --map``): D is D, i is Ci, b is Cb, e is Ce and a dot
is a dummy. ::

    ...............
    ..DiDiD.DiDiD..
    .iDiDiD.DiDiDD.
    .DDiDiDbDiDiDi.
    .iDiDiDbDiDiDD.
    .DDiDiDeDiDiDi.
    .iDiDiDbDiDiDD.
    .DDiDiDbDiDiDi.
    .iDiDiDbDiDiDD.
    .DDiDiDbDiDiDi.
    .iDiDiDeDiDiDD.
    .DDiDiDbDiDiDi.
    .DDiDiDbDiDiDD.
    .iDiDiDbDiDiDi.
    .DDiDiDbDiDiDD.
    .iDiDiDeDiDiDi.
    .DDiDiDbDiDiDD.
    .iDiDiDbDiDiDi.
    .DDiDiDbDiDiDD.
    .iDiDiDbDiDiDi.
    .DDiDiDeDiDiDD.
    .iDiDiDbDiDiDi.
    .DDiDiDbDiDiDD.
    .iDiDiD.DiDiD..
    ..DiDiD.DiDiD..
    ...............

Cb and Ce share the top plate x and fill the centre column, Ce's four
units spread along it. D and Ci, whose top plates are both sn, take the columns on each
side in turn, and the outer column of each half holds both. The right
half mirrors the left and every column is centred between its spare
dummies, so each capacitor has its centroid at the centre of the array.
D has an even count and Ci an odd one, whose extra unit is on the left,
so their centroids lie within 0.05 pitch of the centre. Spare places take
the top-plate net of their column, with both plates on it.

Every column has one top-plate net, joined on TopMetal2 and led out at
the bottom edge. The bottom plates of the larger capacitor of a column
are joined on a Metal3 line down the column, and those of the other on
Metal2 tracks to the left edge.

3 Results
=========

The figures below are from ``signoff run signoff/damped.toml -j 1`` on
the extracted layout (capacitance only), with the units of design notes
1.13 and the release delay of design notes 1.15.

====================================  =================
Check                                 Result
====================================  =================
DRC, kit deck                         0 errors
LVS, Magic and netgen                 match
Wiring capacitance, extracted         2,432 fF
Planted fault (xrae on p2e)           caught by LVS
====================================  =================

The phase margin of OTA2 on the extracted damped integrator, worst of
phase 1, phase 2 and the gap, is given in the following table. The loop
gain at 1 kHz is 74.7 dB or more in every run, and the worst loop is
phase 2 in every run, with the next stage's 1 pF and C1b's branch on the
output.

==========  ========  ========
Corner      Speed 0   Speed 1
==========  ========  ========
tt          61.4 deg  71.2 deg
slow_cold   63.3 deg  72.7 deg
fast_hot    59.2 deg  69.6 deg
==========  ========  ========

With the first plan's units (D 83, Ci 59, Cb 8, Ce 2) the extracted
loops read 61.9 to 72.8 degrees, and on the schematic at tt and speed 1
75.4 to 76.0 degrees.

Magic adds about 0.6 fF a unit between the two plates of each unit, so
sn to out holds 102 fF and sn to vin 72 fF, which scale with D and Ci.
The centre column of Cb and Ce lies between two D columns, and x couples
30 fF to out. That coupling reaches sn in phase 1 only and is 0.4 % of D.
Every clock phase couples less than 0.3 fF to sn. The drawn lines of the
release delay carry 18 fF (p2dn) and 14 fF (p2d), for which its first two
stages are sized (design notes 1.15).

The merged extraction (``build/extracted/damped_merged.spice``) holds 57
transistors for Magic's 201, the 304 cap_cmim devices that are not
shorted dummies (95 dummy devices with every terminal on one net are
dropped), the rppd and 406 wiring capacitors. The switches on the clock
phases and on p2d and p2db are kept finger by finger.

.. figure:: damped_layout.png

   The drawn damped integrator (``layout/plot.py``, from the GDS of the
   run above): switch rows at the bottom, OTA2's rows and Miller
   capacitor above them, spines, and the capacitor array on the right.
