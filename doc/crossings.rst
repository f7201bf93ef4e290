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

Each piece was run at one crossing while it was built, with
``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0``.
The whole ``make crossings`` target has not been run. The figures are from
the schematic and are given in the following table.

====================  ==================  =====================================  =======  ======
Bench                 Corner              Figures                                Status   CPU s
====================  ==================  =====================================  =======  ======
ota_ac, both speeds   all five crossings  pm_deg 67.7 (fast_hot_low, speed 0)    met      6
                                          to 71.7, loop gain at 1 kHz 46.0 dB
                                          (fast_hot_low, speed 0) to 70.5 dB
clkgen                slow_cold_high      gap12 1.91, gap21 2.13, gapphi2        met      32
                                          1.75, lead1 0.87, lead2 0.87 ns
clkctl_transistors    tt                  errors 0, ck fast 19.0 periods after   met      100
                                          full, shortest pulse 0.50 period
clkctl_transistors    slow_fast_passives  errors 0, ck fast 19.0 periods after   met      120
                                          full, shortest pulse 0.50 period
startup, speed 1      slow_hot_low        1e6 us (bias settled at 5.72 uA in     failed   7
                                          every ramp)
supply, speed 1       fast_hot_low        no figure (no design bias current      failed   49
                                          for the corner)
balance               fast_slow_passives  null at 127.22 units, -0.104 mV/mV at  missed   328
                                          the drawn 128 units
balance (reference)   tt                  null at 127.11 units, -0.118 mV/mV at  missed   318
                                          the drawn 128 units
====================  ==================  =====================================  =======  ======

The CPU time of the whole target is estimated from these runs at about
3,100 s (16 startup runs of 7 s, 10 ota_ac runs, 5 clkgen runs of 30 s,
5 balance runs of 320 s, 7 supply runs of 45 to 60 s and 8 clock controller
runs of 100 to 120 s), or about 26 minutes on two cores.

4 Open items
============

The balance row is missed at tt as well as at the crossing, so the crossing
moves the null by only 0.1 unit. The drawn CA of 128 units lies 0.9 units
above the null of the present schematic. The ±0.05 mV/mV target is the one
set for the extracted integrator, and the drawn CA is to be set from that
extraction.

The startup and supply benches can't yet judge a crossing. Both compare the
bias current with its design value, which they take from the three locked
corners. The start-up bench chooses it by the final supply, so at
slow_hot_low it compares 5.72 uA with the 3.83 uA of slow_cold and reports
that the bias never settled, although it settled to the same current after
every ramp. The supply bench stops because the crossing has no design value.
Each bench needs the design current of the crossing, for example from an
operating point of the bias at that corner.
