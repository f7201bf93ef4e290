.. ------------------------------------------------------------------
.. tables.rst   device tables, switch sizes and analog ground
.. ------------------------------------------------------------------

==========================================
Device tables and transmission-gate switch
==========================================

The figures below come from ``make tables``, which runs ``tables/sweep.py``.
It makes device-level ngspice DC sweeps of the kit's sg13_lv models at the
three locked corners and reads gm, gds, the gate capacitances, Vth and Vdsat
from the operating point of each device. fT is gm/(2π Cgg), where Cgg
includes both overlap capacitances. The CSV files and ``summary.md`` are
written to ``build/tables``, and the script exits non-zero if any run fails,
a sweep comes back short or a sized switch misses its limit.

1 Devices
=========

The devices were swept at W = 2 µm with a drain-source voltage of vdd/2 and
the bulk on the source. The following table gives the figures at gm/ID = 15 V⁻¹ for the
lengths used in sizing. Intrinsic gain at gm/ID = 10 V⁻¹ is within 15 % of these
figures for NMOS and about 30 % lower for PMOS.

====== ====== ========= ======= ======== ======
Device L (µm) Corner    Vth (V) fT (GHz) gm/gds
====== ====== ========= ======= ======== ======
NMOS   0.13   tt        0.450   9.0      16
NMOS   0.13   slow_cold 0.514   11.8     20
NMOS   0.13   fast_hot  0.371   7.3      16
NMOS   0.5    tt        0.286   2.10     26
NMOS   0.5    slow_cold 0.364   2.77     27
NMOS   0.5    fast_hot  0.199   1.45     26
NMOS   1      tt        0.252   0.64     33
NMOS   1      slow_cold 0.327   0.86     33
NMOS   1      fast_hot  0.166   0.43     32
PMOS   0.5    tt        0.361   0.58     121
PMOS   0.5    slow_cold 0.429   0.73     101
PMOS   0.5    fast_hot  0.280   0.45     152
PMOS   1      tt        0.350   0.16     202
PMOS   1      slow_cold 0.418   0.21     168
PMOS   1      fast_hot  0.269   0.13     256
====== ====== ========= ======= ======== ======

The NMOS shows a strong reverse short-channel effect. At slow_cold its Vth
falls from 0.514 V at 0.13 µm to 0.424 V at 0.25 µm and 0.364 V at 0.5 µm,
so a longer NMOS switch conducts better at the top of the signal range. NMOS
intrinsic gain is low (33 at 1 µm, 41 at 2 µm), and at Vds = 0.15 V an NMOS
of L = 1 µm at gm/ID = 15 V⁻¹ keeps only 16.5 (6 dB down). A two-stage OTA
with an NMOS common-source output must therefore take most of its 70 dB from
the first stage. fT is higher at slow_cold than at tt because the mobility
rises when cold.

2 Transmission gate
===================

The switch (``circuits/tgate.sp``) is an NMOS of width w with a PMOS of width
2w at the same length. The NMOS gate is on, the PMOS gate is onb, and the
bulks are tied to vss and vdd. Near agnd the PMOS is off at every corner and
the NMOS carries the whole window. Above 0.55 V the PMOS takes over, which
holds the signal switch at slow_cold to 11.5 kΩ at 0.7 V (19.9 kΩ with a PMOS
of width w, 8.1 kΩ with 3w). A PMOS of 3w improves Ron in the window by only 5 %.

Ron was measured with 1 mV across each switch with its gates at vdd and 0.
The sizes in use and their worst Ron over their signal window are given in
the following table. The signal switches use L = 0.5 µm to hold 0.15 V of
overdrive at agnd + 0.2 V (section 3). The switches that sit at agnd use the
minimum length, which gives the least channel charge for a given Ron.

========== ====== ====== =========================== ============ ======= ========= ========
Class      w (µm) l (µm) Use                         Window (V)   tt (Ω)  slow_cold fast_hot
                                                                          (Ω)       (Ω)
========== ====== ====== =========================== ============ ======= ========= ========
plate      4      0.13   CP and CA plates            0.30 to 0.40 437     820       311
signal     1      0.5    C1 plate A, Ce plate A      0.15 to 0.55 4540    8039      3644
signal_cb  4      0.5    Cb plate A                  0.15 to 0.55 1047    1676      881
summing    0.3    0.13   C1 and Ce plate B           0.35         6348    12361     4451
summing_cb 1.2    0.13   Cb plate B                  0.35         1389    2423      1036
========== ====== ====== =========================== ============ ======= ========= ========

The plate switches meet 2 kΩ at slow_cold with a margin of 2.4 times. The
following table gives the RC settling to 0.1 % at slow_cold with the worst Ron
of each switch in the path. The OTA adds its own settling in phase 2.

========= ====== ================================== ======= ========== ==========
Capacitor C (fF) Path                               τ (ns)  0.1 % (ns) Limit (ns)
========= ====== ================================== ======= ========== ==========
C1a       100    signal, summing, 1 kΩ vin source   2.14    14.8       30
Ce        100    signal, summing                    2.04    14.1       30
Cb        400    signal_cb, summing_cb              1.64    11.3       30
CP        6500   plate                              5.33    36.8       90
========= ====== ================================== ======= ========== ==========

The channel charge that each NMOS releases when it opens at agnd is given in
the following table as Cgg·Vov from the operating point (the model's form of
Cox·W·L·Vov, about 0.7 of it with the effective length). The PMOS holds no
channel charge at agnd. The overlap capacitance per side also couples the
gate edge, and at 2w the PMOS overlap is about twice the NMOS overlap, so a
half-size dummy must be a whole transmission gate of width w/2 to cancel both
edges.

========== ========== ========= ======== ================
Class      tt (fC)    slow_cold fast_hot Overlap per side
                      (fC)      (fC)     n, p (fF)
========== ========== ========= ======== ================
plate      0.98       0.63      1.41     1.82, 3.53
signal     2.71       1.90      3.64     0.46, 0.88
signal_cb  11.1       7.95      14.6     1.82, 3.53
summing    0.072      0.041     0.108    0.14, 0.26
summing_cb 0.28       0.17      0.41     0.55, 1.06
========== ========== ========= ======== ================

3 Analog ground
===============

The analog ground of 0.35 V is confirmed. It was checked at slow_cold and
1.14 V against three bounds with the following devices: a PMOS input pair at
gm/ID = 15 V⁻¹ and L = 0.5 µm with its bulk on its source, a PMOS tail at
gm/ID = 10 V⁻¹ and L = 1 µm, the signal switch above, and an NMOS output at
gm/ID = 15 V⁻¹ and L = 1 µm. The margins are given in the following table.

===== =========================================== ================================ ==========
Bound Condition                                   Figure at agnd = 0.35 V          Margin (V)
===== =========================================== ================================ ==========
\(a)  Vsg + tail Vsd,sat + (agnd + 0.05 V) ≤ vdd  Vsg 0.531 V, Vsd,sat 0.178 V     +0.031
\(b)  NMOS switch Vov ≥ 0.15 V at agnd + 0.2 V    Vov 0.161 V, Vth 0.430 V         +0.011
\(c)  Output Vds = agnd − 0.2 V ≥ Vdsat           Vdsat 0.137 V, gm/gds 16.5       +0.013
===== =========================================== ================================ ==========

All three bounds hold for agnd from 0.337 V to 0.360 V. Bound (b) sets the
top of this window, bound (a) alone would allow 0.381 V, and bound (c) sets
the bottom. A switch shorter
than 0.5 µm moves the top of the window below 0.35 V (at 0.25 µm the
overdrive at 0.55 V is only 0.101 V).
