.. ----------------------------------------------------------------------
.. rules.rst   own measurement of LU.b, wide-metal spacing and whole vias
.. ----------------------------------------------------------------------

=============================================
Latch-up, wide-metal and whole-via rule check
=============================================

1 Rules
=======

Some of the kit's rules are measured on the drawn GDS by the project's own
script (``scripts/rules.py``), beside the kit's KLayout DRC deck. The
latch-up and spacing rules and their values are given in the following
table. A line counts as wide where it is wider than the width given, and the
space applies over a parallel run longer than the run given.

=========  ==============  ==========  ========  =======
Rule       Layer           Width (um)  Run (um)  Space
=========  ==============  ==========  ========  =======
LU.b       N+ Activ        any         any       20 um or less to a substrate tie
M1.e       Metal1          0.3         1         0.22 um
M1.f       Metal1          10          10        0.6 um
M2.e-M5.e  Metal2-Metal5   0.39        1         0.24 um
M2.f-M5.f  Metal2-Metal5   10          10        0.6 um
TM2.bR     TopMetal2       5           50        5 um
=========  ==============  ==========  ========  =======

The kit's metal-enclosure rules of the vias are given in the following
table. The script checks the part of each that section 4 shows the kit's deck
leaves out: that the whole via lies inside the metal. The enclosure itself,
where the via is inside, is left to the deck.

=====  ========  =========  =================
Rule   Via       Metal      Kit's enclosure
=====  ========  =========  =================
V1.c   Via1      Metal1     0.01 um
V2.c   Via2      Metal2     0.005 um
V3.c   Via3      Metal3     0.005 um
V4.c   Via4      Metal4     0.005 um
TV1.c  TopVia1   Metal5     0.10 um
TV1.d  TopVia1   TopMetal1  0.42 um
TV2.c  TopVia2   TopMetal1  0.50 um
TV2.d  TopVia2   TopMetal2  0.50 um
=====  ========  =========  =================

2 Method
========

The layer and datatype of Activ, pSD, nSD.block, NWell, PWell.block, Metal1
to Metal5, TopMetal1, TopMetal2, Via1 to Via4, TopVia1 and TopVia2 are read
from the kit's KLayout layer table under ``PDK_ROOT``. The cell is flattened
with the klayout Python module.

N+ and the substrate ties are derived as the kit's deck derives them. N+ is
Activ not covered by pSD or nSD.block, and a tie is Activ under pSD. Both are
kept only outside NWell and PWell.block. Every tie is grown by 20 um as a
Minkowski sum with a 256-sided polygon inscribed in the 20 um circle, and each
piece of N+ left outside the grown ties is a violation, reported with its area
and place. The distance is therefore taken from every point of the N+, and
diagonal distances are Euclidean. The inscribed polygon is short of the
circle by at most 1.5 nm, plus 1 nm of rounding to the grid, which errs
towards a violation.

For the spacing rules the wide part of each layer is found by an opening by
half the width, which keeps only parts wider than it. A Euclidean separation
check from the whole layer to the wide part flags spaces below the value
where the projected run is longer than the run given. Shielding is off,
because the wide part lies on its own line's edges and would otherwise hide
two wide lines from each other. Each merged marker counts as one violation.

For a whole-via rule, each merged piece of the via layer left outside the
metal is a violation, reported with its area and place. Unlike the kit's
deck, the script does not leave out vias under the edge seal; the drawn
cells have none.

A layer that is not drawn is reported as "nothing to check" for its rules. A
cell that holds none of the layers, a GDS that is missing or can't be read, a
missing top cell and an unreadable layer table end the script with exit
status 2. Any violation gives exit status 1.

3 Tests
=======

``tests/test_rules.py`` writes each case as a GDS in a temporary folder. The
cases are given in the following table.

==============================================  ========================
Case                                            Expected
==============================================  ========================
far side of N+ 19 um and 21 um from a tie       pass, one violation
N+ strip whose centre is 17 um and far end 24   one violation of 8 um2
far corner 19.8 um and 21.2 um diagonally       pass, one violation
tie inside NWell, N+ 8 um away                  one violation
N+ inside NWell only                            nothing to check
tie ring with its hole's centre 18 um away      pass
N+ with no tie                                  one violation
0.23 um and 0.25 um beside a 1 um line, M2-M5   violation, pass
0.21 um and 0.23 um beside a 0.5 um Metal1      violation, pass
0.23 um between two 0.36 um Metal2 lines        pass
run of 0.9 um and 1.1 um at 0.23 um             pass, violation
two 1 um Metal2 lines at 0.23 um                one violation
12 um Metal3 lines at 0.5 um and 0.65 um        M3.f violation, pass
12 um Metal3 lines at 0.5 um with a 9 um run    pass
6 um TopMetal2 at 4 um and 5.5 um, 4 um at 4    violation, pass, pass
line that narrows, stub, wide stub              pass
narrow finger folded back beside a wide line    violation
TopVia2 at its strap end, strap 1 um longer     TV2.d violation, pass
Via1 with a corner outside its Metal1           V1.c violation
TopVia1 on Metal5 with no TopMetal1             TV1.d violation
missing, garbled GDS, no top cell, no layers    exit status 2
==============================================  ========================

4 Comparison with the kit's deck
================================

Planted GDS files were also run through the kit's deck (``run_drc.py`` with
``--table=metaln --table=latchup``, and with ``--table=via1``,
``--table=topvia1`` and ``--table=topvia2`` for the whole-via cases, one
thread). The results are given in the following table.

===============================================  ===========  ===========
Case                                             Kit's deck   This script
===============================================  ===========  ===========
0.2 um Metal2 line at 0.23 um beside a 1 um one  M2.e         M2.e
two 1 um Metal3 lines at 0.23 um                 clean        M3.e
two 12 um Metal2 lines at 0.5 um, 12 um run      clean        M2.f
two 12 um Metal4 lines at 0.5 um, 12 um run      clean        M4.f
N+ wholly 23 um from a tie                       LU.b         LU.b
N+ strip whose far end is 24 um from a tie       clean        LU.b, 8 um2
TopVia2 centred on its TopMetal2 strap end       clean        TV2.d
Via1 with a corner outside its Metal1            clean        V1.c
TopVia1 on Metal5 with no TopMetal1              clean        TV1.d
===============================================  ===========  ===========

The deck checks the spacing rules with a shielded separation check against
the wide part, which is the case that section 2 turns shielding off for. Its
LU.b flags only N+ that the grown ties do not touch at all. It measures the
via enclosures as an enclosure of the via's edges by the metal's edges, which
finds no pair of edges where the via stands partly or wholly outside the
metal.

5 Use
=====

``make rules`` runs the script on the drawn integrator, damped integrator
and bias generator (``build/layout/NAME.gds``, cell NAME), and writes each
report to ``build/rules/NAME.txt``. It draws the cells first, and fails if
any report has a violation or the script can't measure. CI runs it after the
build, before the tests.
