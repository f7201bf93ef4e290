.. ----------------------------------------------------------------------
.. rules.rst   own measurement of LU.b and wide-metal spacing
.. ----------------------------------------------------------------------

==================================
Latch-up and wide-metal rule check
==================================

1 Rules
=======

Two of the kit's rules are measured on the drawn GDS by the project's own
script (``scripts/rules.py``), beside the kit's KLayout DRC deck. The rules and
their values are given in the following table. A line counts as wide where it
is wider than the width given, and the space applies over a parallel run
longer than the run given.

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

2 Method
========

The layer and datatype of Activ, pSD, nSD.block, NWell, PWell.block, Metal1
to Metal5 and TopMetal2 are read from the kit's KLayout layer table under
``PDK_ROOT``. The cell is flattened with the klayout Python module.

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
missing, garbled GDS, no top cell, no layers    exit status 2
==============================================  ========================

4 Comparison with the kit's deck
================================

Three planted GDS files were also run through the kit's deck
(``run_drc.py --table=metaln --table=latchup``, one thread). The results are
given in the following table.

===============================================  ===========  ===========
Case                                             Kit's deck   This script
===============================================  ===========  ===========
0.2 um Metal2 line at 0.23 um beside a 1 um one  M2.e         M2.e
two 1 um Metal3 lines at 0.23 um                 clean        M3.e
two 12 um Metal2 lines at 0.5 um, 12 um run      clean        M2.f
two 12 um Metal4 lines at 0.5 um, 12 um run      clean        M4.f
N+ wholly 23 um from a tie                       LU.b         LU.b
N+ strip whose far end is 24 um from a tie       clean        LU.b, 8 um2
===============================================  ===========  ===========

The deck checks the spacing rules with a shielded separation check against
the wide part, which is the case that section 2 turns shielding off for. Its
LU.b flags only N+ that the grown ties do not touch at all.

5 Use
=====

``make rules`` runs the script on ``build/layout/integrator.gds``, cell
integrator, and writes its report to ``build/rules/integrator.txt``. It fails
with "no such file" until the drawn integrator exists. CI runs it after
drawing the integrator, before the tests.
