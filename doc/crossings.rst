.. ----------------------------------------------------------------------
.. crossings.rst   block benches at the corner crossings
.. ----------------------------------------------------------------------

=================
Corner crossings
=================

1 Cases
=======

The three locked corners pair slow transistors with cold, low supply and
slow passives, and fast transistors with hot, high supply and fast passives.
Each block's shortest bench is also run at the crossings that the
specification's ranges allow, which are given in the following table. The
passive crossings keep the transistors' own temperature and supply.

==================  =======  ========  ======  ======
Corner              Process  Passives  Temp    Supply
==================  =======  ========  ======  ======
slow_hot_low        ss       wcs       85 C    1.14 V
slow_cold_high      ss       wcs       -20 C   1.26 V
fast_hot_low        ff       bcs       85 C    1.14 V
fast_slow_passives  ff       wcs       85 C    1.26 V
slow_fast_passives  ss       bcs       -20 C   1.14 V
==================  =======  ========  ======  ======

The corners and rows are in ``benches/crossings.toml``, which includes the
sign-off configuration and lies outside ``signoff/``, so CI does not run it.
``make crossings`` runs ``scripts/crossings.py``, which makes one
``signoff sim`` call of the benches below with every row at its own corners
and no mismatch samples, on two cores. It copies the rows' table to
``build/crossings/table.md`` with the CPU seconds, and exits non-zero when
signoff reports a row missed or a bench that failed.

2 Benches and rows
==================

The bench of each block and the row that judges it are given in the
following table. Rows named after a specification row hold its limit. The
clock generator has no specification row, so its gaps and leads must keep
half of their design values (2 ns of non-overlap and 1 ns of lead).

=====================  ======================  ==============================  ============
Block                  Bench                   Row and limit                   Runs
=====================  ======================  ==============================  ============
Bias                   startup                 t_start_us, 2 us or less        5 x 2 speeds
OTA                    ota_ac                  pm_deg, 55 deg or more          5 x 2 speeds
Clock generator        clkgen                  gaps 1 ns, leads 0.5 ns         5
Integrator             balance                 offset_gain_drawn, within       5
                                               ±0.05 mV/mV
Whole filter           supply (speed 1)        idd_ma, 0.7 mA or less          5
Clock controller       clkctl_transistors      errors, none                    8 corners
=====================  ======================  ==============================  ============

The supply row holds the specification's typical-corner limit, which is not
binding at the crossings, so that a crossing that draws more is seen and a
bench that stops is a failed row. The OTA loop gain at 1 kHz is printed by
ota_ac but not judged, because its 70 dB target is already an open item.
Because the startup and supply rows of the sign-off configuration name these
benches too, the same call also runs them at their locked corners.

The clock controller bench (``benches/clkctl_transistors.py``) simulates the
synthesised netlist ``build/clkctl/clkctl.sp`` as the kit's standard cells
at transistor level, with each output loaded by an sg13g2_buf_2. It holds
reset until 300 ns, raises speed at 2.01 us and drops it at 7.03 us, and runs
to 11 us. ``bakquad/clock_check.py`` then checks that ck, full and fullb are
held in reset, that ck runs at clk/4, then at clk and then at clk/4 again,
that full rises within 4 master periods of speed and ck goes fast 16 to 20
periods after full, that full falls only after ck has slowed, that no ck
pulse is shorter than 0.4 of a master period and that fullb is the
complement of full.

3 Results
=========

``make crossings`` ran once on the finished circuits (run
``build/crossings``, 2,826 CPU-s), with the drawn integrator extracted
(Magic's netlist with the fingers of each transistor merged) and every
other block as its schematic. Two benches were mended and rerun at the
corners where they failed: the clock controller bench stopped with
"timestep too small" on clk at the 85 C corners until its clock input got
the 10 fF of wire it has in the filter (run ``build/crossings/clkctl_fix``),
and the balance rows had no speed and were run again at both speeds on the
redrawn integrator with CA at 133 units (run ``build/crossings/balance133``).
The figures at the five crossings are given in the following table.

====================  ==================================  ============  =======
Bench                 Figures over the crossings          Row           Status
====================  ==================================  ============  =======
startup, both speeds  0.22 to 0.88 us                     2 us          met
ota_ac, both speeds   phase margin 59.1 deg (fast_hot_low,  55 deg;       met
                      speed 0) to 68.6 deg; open-loop     70 dB
                      gain 70.8 dB or more
clkgen                gaps 1.73 to 3.02 ns, leads 0.87    1 ns, 0.5 ns  met
                      to 1.34 ns
supply, speed 1       0.318 to 0.595 mA                   0.7 mA        met
clkctl_transistors    no error at the three corners and   no error      met
                      five crossings; ck fast 19.0
                      periods after full
balance, both speeds  -0.072 to +0.154 mV/mV (worst       0.05 mV/mV    missed
                      slow_hot_low, speed 1); charge
                      -0.12 to -0.25 fC
====================  ==================================  ============  =======

4 Open items
============

The balance gain of the drawn integrator misses its own 0.05 mV/mV row at
the crossings as it does at the three corners (0.133 mV/mV worst there),
and the charge left on sn misses 0.1 fC at all of them. Both stand in
``signoff/pending``. Every other block keeps its rows at every crossing.
