.. ----------------------------------------------------------------------
.. clkctl.rst   clock controller place and route, and its timing
.. ----------------------------------------------------------------------

=====================================
Clock controller implementation
=====================================

1 Block
=======

The clock controller (``rtl/clkctl.sv``) is placed and routed on its own
with the stock OpenROAD flow scripts (ORFS) for ihp-sg13g2. It holds 13
registers, all clocked by clk. Twelve take the rising edge, and the clock
select takes the falling edge through an inverter. ck is a two-input mux
of clk and the top bit of the divide-by-four counter, so it is a clock
output that feeds the analog clock generator. The timing role of each port
is given in the following table.

=======  =========  ==============================================
Port     Direction  Timing role
=======  =========  ==============================================
clk      input      master clock, 5.12 MHz
rst_n    input      asynchronous, two-stage reset synchroniser
speed    input      asynchronous, two-stage synchroniser
ck       output     clk or clk/4, a clock for clkgen
full     output     static bias select, registered
fullb    output     inverse of full
=======  =========  ==============================================

2 Constraints
=============

The constraints are in ``flow/clkctl/clkctl.sdc``, which the flow and the
bench both read. They are given in the following table.

=========================  ================================================
Item                       Constraint
=========================  ================================================
clk                        195.3125 ns, uncertainty 0.2 ns setup, 0.05 ns hold
Derate                     0.95 early and 1.05 late, on cells and on nets
Inputs                     driven by sg13g2_buf_4
Loads                      10 fF on ck, 20 fF on full and fullb
rst_n, speed               one period at most to their registers, counted
                           without clock latency, and no hold or removal check
full, fullb                output delay of half a period (max) and 0 (min)
ck_fast                    generated on ck, combinational from clk
ck_slow                    generated on ck, clk divided by 4 from the divider
                           register's clock pin, physically exclusive with ck_fast
Clock select               data check at the mux, as given below
=========================  ================================================

Both synchronisers make the hold and removal checks of the asynchronous
inputs meaningless, so only a one-period bound is kept. full and fullb
move only the OTA bias, which has 16 master cycles to settle before ck
speeds up, so half a period outside the block is ample.

The mux select changes on the falling edge of clk, while both mux inputs
are low. A data check at the mux requires it to settle before the next
rising edge of clk at the mux input (setup) and not to move ahead of the
falling edge that launched it (hold). A data check is zero-cycle in
OpenSTA, so the setup edge is moved one cycle on and the hold edge one
cycle back.

ck has no output delay, since nothing outside is clocked against it as
data. It is the only unconstrained endpoint, and the bench fails on any
other.

3 Flow settings
===============

``scripts/flow_clkctl.sh`` runs ORFS with ``flow/clkctl/config.mk`` to the
final database, with the work folder given (``build/flow`` by default) as
WORK_HOME and two cores. The settings that differ from the platform's are
given in the following table.

==========================  ========================  ==========================================
Setting                     Value                     Reason
==========================  ========================  ==========================================
CORNERS                     slow fast                 the stock flow otherwise repairs one corner
SLOW_LIB_FILES              kit slow_1p08V_125C       the kit's release 0.1.4, not the
FAST_LIB_FILES              kit fast_1p32V_m40C       platform's copies of 0.1.3
HOLD_SLACK_MARGIN           0.1 ns                    the flow's estimates differ from the bench
SETUP_SLACK_MARGIN          0.1 ns                    as for hold
DIE_AREA                    93.12 x 94.5 um           ring margin of 17.5 um or more
CORE_AREA                   57.6 x 56.7 um            15 rows, the least that takes the straps
PLACE_PINS_ARGS             top and bottom only       see section 4
MAKE_TRACKS                 0.48 x 0.42 um            the cells' site width and pin pitch
FASTROUTE_TCL               adjustment 0.3            fewer detailed routing passes
CTS_CLUSTER_SIZE            8                         Liberty's fanout limit of 8
CTS_BUF_DISTANCE            100 um                    the same limit at the root
SKIP_CTS_REPAIR_TIMING      1                         repair runs in POST_CTS_TCL instead
POST_CTS_TCL                ``post_cts.tcl``          SDC read again with the tree built
FILL_CELLS                  sg13g2_fill_1, _2         no decaps after detailed routing
OR_SEED                     7                         a fixed detailed routing seed
==========================  ========================  ==========================================

``post_cts.tcl`` sets ``::clock_tree_built``, sources the SDC (passed as
CLKCTL_SDC, since SDC_FILE is unset at that stage), repairs setup and hold
and legalises the placement. The generated clocks on ck exist only from
then on.

4 Traps met
===========

The following were met on this block, with the action taken.

- The platform's power grid stopped with PDN-0185 on a core of 14 rows
  (52.92 um), because its TopMetal2 straps need about 53.6 um. The core
  was set to 15 rows.
- With pins on the sides, their Metal3 runs between the via stacks where
  the Metal1 rails meet the ring. One spacing error between clk and VDD
  took the detailed router 19 passes and 36 s to clear. With the pins on
  the top and bottom edges it routes clean in two passes.
- With clk as the source of ck_slow, OpenSTA traced its latency straight
  through the mux's clk input (0.11 ns) and not through the divider
  (0.44 ns), on the synthesised netlist at the slow corner. The source is
  the divider register's clock pin instead.
- write_sdc puts multicycle paths ahead of data checks, and the mux
  select is not yet an endpoint when they are read back. The multicycle
  paths of the select check are given with ``-through`` so that every
  stage keeps them.
- The two generated clocks on ck are created once the tree is built, as
  the kit notes give for CTS-0114. The error itself was not reproduced.
- The reset synchroniser drives 11 reset pins, which the flow split with
  one buffer to meet the fanout limit of 8. The clock tree keeps leaf
  clusters of 8 or fewer.
- The hold repair after the tree put two buffers in short
  register-to-register paths that fell inside the 0.1 ns margin.
- SKIP_REPORT_METRICS is not set. The SDC has no ``-reference_pin``, and a
  run with the flow's metrics reports finished normally.
- ``make lvs`` of ORFS fails as installed and was not run. The block is
  judged by its slack and route figures only.

5 Bench
=======

The bench ``flow`` (``benches/flow.py``, also ``make flow``) empties its
work folder (``$SIGNOFF_DIR/flow`` under signoff, otherwise
``build/flow``), runs the flow script and reads the detailed router's
last violation count, which must agree with its final DRC report. It then
times ``6_final.odb`` in two OpenROAD sessions
(``scripts/sta_clkctl.tcl``), each with one corner's Liberty, the flow's
OpenRCX extraction (``6_final.spef``) and the SDC with the tree built. The
same extraction, from the platform's nominal rules, is used at both
corners. The printed figures are given in the following table.

=====================  ===================================================
Figure                 Meaning
=====================  ===================================================
setup_slack_ns         worst setup, recovery and data check slack, both corners
hold_slack_ns          worst hold, removal and data check slack, both corners
route_violations       violations left by the detailed router
setup_slack_slow_ns    worst setup slack at the slow corner
setup_slack_fast_ns    worst setup slack at the fast corner
hold_slack_slow_ns     worst hold slack at the slow corner
hold_slack_fast_ns     worst hold slack at the fast corner
cells                  placed cells, fillers excluded
cpu_s                  CPU seconds of the flow and both timing runs
=====================  ===================================================

The bench exits non-zero, with no figure printed, when the flow or a
timing run fails, a report is missing or cannot be read, no path is timed
at a corner, or an endpoint other than ck is unconstrained.

6 Results
=========

The figures below were printed by
``signoff sim signoff/bakquad.toml flow --out build/flowsim`` on the
design machine, and are given in the following table. The run took
36.0 s of wall time. Other runs of the same flow printed the same slacks
with 43 to 47 CPU seconds, as the load on the machine varied.

======================  ==========  =============================================
Figure                  Value       Worst path
======================  ==========  =============================================
setup_slack_slow_ns     96.3863     full to the fullb port, half-period budget
setup_slack_fast_ns     97.0072     the same
hold_slack_slow_ns      0.3281      divider[0] to itself
hold_slack_fast_ns      0.1085      the same
route_violations        0
cells                   55          13 registers, 625 fillers not counted
cpu_s                   41.9
======================  ==========  =============================================

The worst setup and hold slacks, 96.3863 ns and 0.1085 ns, meet the rows
logic_setup_slack and logic_hold_slack, and the route meets
logic_route_violations. The mux select check has 96.85 ns of setup slack
and 0.41 ns (slow) and 0.145 ns (fast) of hold slack. The cells take
1049 um² of the 3266 um² core (32 %).
