.. ----------------------------------------------------------------------
.. model.rst   the product model, its block benches and its figures
.. ----------------------------------------------------------------------

=================
Product model
=================

1 Equations
===========

The model (``bakquad/model.py``) follows the charge on each summing node
at the start of each phase, one function a phase, with the plate names of
the integrator's design note: C1a, C1b, C2, CP, CA1 and CA2 with the nodes
sn, q, o1 and o2 in the undamped integrator, and Ci, D, Cb and Ce with the
shared plate x in the damped one. With every non-ideal term at zero it
gives the sampled-data transfer function of ``bakquad/biquad.py`` to
1e-12, and it reproduces the published example (a 1.7 kHz notch with a Q
of 30 at a 128 kHz clock) from the phase equations
(``tests/test_model.py``, which also catches a factor of 2 and swapped
capacitors). The non-ideal terms are:

- each OTA's finite gain, which falls with its output level:
  A0 / A(v) = 1 + tilt v + slope v^2;
- incomplete settling: each phase ends a fraction exp(-t / tau) short of
  its step. This term enters the offset and the THD but not the response
  and the notch (section 3);
- OTA2's lag behind the continuous input through Ci: vout is the
  island's balance for vin one lag earlier, and the damped summing node
  holds Ci (vin now - vin one lag earlier) over the island's capacitance.
  When x leaves the node at the end of phase 1, Cb and Ce carry their
  share of that charge to agnd;
- charge into sn at the start of each phase;
- OTA offsets at both summing nodes, through the correlated double
  sampling, and strays on the switched plates (the charge balance of
  ``bakquad/balance.py`` is reproduced exactly);
- the damped output's read step: the move of vout between the instant C1b
  samples it (p2e falls) and the instant the next stage reads it (phi2
  falls). Since phi2 falls about 0.1 ns before p2e (design notes 1.9) the
  step is under 1 uV, and the term is kept so that a later clock change
  shows in the model;
- capacitor values as the unit counts with the kit's unit capacitor, and
  the drawn integrator's couplings that act as signal capacitors (a1 to b
  added to C1a, a2 to b to C1b, out to sn and b to out to C2).

The kT/C noise, and OTA1's white and flicker noise through the correlated
double sampling, are in the noise estimate (``bakquad/noise.py``,
doc/noise.rst), which uses the same charge equations.

2 Parameters from block benches
===============================

The model bench (``benches/model.py``) runs the blocks in the following
table in every run, at the run's corner, on the cells that signoff hands
over (the drawn integrator extracted), with the kit's mismatch off: each
kit section is loaded without its mismatch (``bakquad/blocks.py``). A
block deck would draw its own mismatch, unrelated to the whole filter's
even at the same seed, so the model gives the systematic mean.

=================================  =======================================  ============================
Block                              Deck                                     Parameter
=================================  =======================================  ============================
OTA                                ``benches/ota_ac.sp``: open-loop gain    a1, a2, tilt, slope; tau
                                   at agnd and agnd +- 0.2 V, loop
                                   crossover at a feedback factor near 0.4
C1 input switch                    transmission gate at agnd, 1 mV across   tau (with C1a)
Undamped integrator, open loop     ``bakquad/openloop.py``: 5 clock         q2, read step, balance gain,
with the damped integrator as      periods, OTA1's reference stepped by     phase length
its load and the 1 kohm input      20 mV after the second, v1 read 1 ns
source                             before each fall of p2e
Damped integrator's lag            the same deck with the damped            lag1, lag2
                                   integrator's v1 port on agnd, vin
                                   ramped by 20 mV a period for 3 periods
                                   up and 3 down, its summing node read
                                   1 ns before p1e and p2e fall
Drawn integrator's couplings       the integrator's netlist as handed over  C1a, C1b and C2 strays
=================================  =======================================  ============================

The integrator block's load and source follow the whole filter: with the
integrator alone and its inputs on agnd the model missed the whole
filter's offset by 1 to 2 mV (design notes, section 1.8). v1 is read 1 ns
before p2e falls, while phase 2 still holds: read on phi2's fall, its
change differed by up to 30 uV from period to period (design notes,
section 2.12). The first period leaves the initial state; the second
gives the drift, the third holds the step, and the last two give the
drift with the step. The blocks took 14 to 18 CPU-s a run in the runs of
section 3 and 13 to 21 CPU-s in the clean-clone CI run of commit dc1bc1e,
against a budget of 30 CPU-s. The lag run adds about 20 CPU-s.

The lag follows from the departure of the damped summing node, which is
Ci s lag / (island) for a ramp of slope s. The reads on the way up less
those on the way down cancel OTA2's offset and the switches' charge. On
a read 0.9 periods or more after a turn of the ramp, the departure at tt,
speed 1 was +378 and -378 uV about the level before the ramp, within
1.1 uV from read to read.

The model bench prints, per mismatch sample and beside the whole filter's
transistor_offset_mv: model_offset_mv, offset_error_mv (model less
transistors), notch_error_pct (the model's notch for a continuous tone,
read at phi2's fall, against fclk/75.3) and thd_db (300 mVpp at fclk/106,
the headroom run's tone, from a record of 8,192 periods of which the last
2,048 are fitted). All four are from the model, and so is model_sigma_mv
(section 4). notch_lag_shift_pct is the part of notch_error_pct that
OTA2's lag moves. block_lag1 and block_lag2 (periods) and the couplings
block_c1a_stray_ff, block_c1b_stray_ff and block_c2_stray_ff are the new
parameters.

3 Figures of make model
=======================

``make model SPEED=fast`` and ``make model SPEED=slow``, run on the
working tree of commit a13afda (2026-12-24), before the changes of design
notes 1.9 to 1.11 (phi2 ahead of p2e, OTA1's reference from agnd in the
block, dummies of 1.37 um), gave the figures in the following table. The
datasheet gives the model's figures of the current sign-off run. They are from the model with block
benches on the extracted integrator, mismatch off.

==================================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                              tt, 1        slow_cold,   fast_hot,    tt, 0        slow_cold,   fast_hot,
                                                 1            1                         0            0
==================================  ===========  ===========  ===========  ===========  ===========  ===========
Output offset (mV)                  -2.55        -1.72        -3.88        -2.79        -1.77        -4.49
Notch error against fclk/75.3 (%)   -0.72        -0.88        -0.68        -0.65        -0.65        -0.66
THD, 300 mVpp at fclk/106 (dB)      -88.9        -92.8        -77.3        -96.4        -97.7        -80.9
Charge returned to sn (fC)          -0.219       -0.162       -0.319       -0.221       -0.150       -0.354
Output read step (mV)               -0.39        -0.13        -0.74        -0.62        -0.29        -1.02
OTA gain at agnd (dB)               83.4         86.8         75.8         82.5         88.4         75.4
OTA loop crossover (MHz)            10.97        9.01         12.89        4.41         3.50         5.48
Settling left of a phase            1.5e-3       4.9e-3       5.1e-4       2.3e-5       2.0e-4       1.8e-6
==================================  ===========  ===========  ===========  ===========  ===========  ===========

The whole filter's mean offset over six mismatch samples, in the
clean-clone CI run of commit a3990e9 (the same circuits), was -2.60,
-1.48 and -4.07 mV at speed 1 and -2.94, -1.74 and -4.74 mV at speed 0,
in the order of the table: the model lies 0.03 to 0.25 mV from it, the
transistors more negative at tt and fast_hot and less at slow_cold. The
sign-off run of the datasheet repeats the comparison sample by sample.

The model's notch in that table lay 0.33 to 0.75 % below the
transistors'. Three causes were found, and the model now holds them.

1. The drawn integrator's couplings add 1.41 fF to C1a and 25.1 fF to C2
   (1.39 % and 1.27 %), which raises the notch by 0.06 %.
2. OTA2 follows the continuous input through Ci a lag behind, 0.024 to
   0.060 periods (9.5 ns at tt, speed 1). The damped summing node then
   departs from agnd by Ci (vin now - vin one lag earlier) over the
   island, and when x leaves it, Cb and Ce carry (Cb + Ce) times that
   departure to agnd. That charge is in phase with the Ci path's, so it
   acts as a smaller Ci and raises the notch by 0.08 to 0.20 %.
3. The single-pole settling term took the charge that a step had not
   delivered at the phase's end as lost, which moved the notch down by up
   to 0.25 % at speed 1. The transistors' notch moves up instead with a
   slower OTA. In the lag run at tt, speed 1 (a run outside the committed
   benches that also saved OTA1's summing node), that node, read 1 ns
   before p2e falls, moved with the size of C1a's step as an overshoot of
   about 3e-3 of it, not as a shortfall. The term is left out of the
   response.

Candidates that were ruled out, with their size on the model:

============================================  ========================================
Candidate                                     Notch moved
============================================  ========================================
x leaving the damped node 1 % of a period     0.012 %
earlier or later than half a period
C1a's sampling 1 % of a period late           under 0.001 %
A pure delay of the Ci path of 0.05 periods   0.001 %
(the output behind, no charge lost)
OTA finite gain (83 dB)                       0.011 %
1 kohm input source with Ci and C1a (3 ns)    none, since every path takes vin from the
                                              same node and the kicks settle in 30 tau
100 ohm agnd source                           none for the same reason
Strays to agnd and vss on the summing nodes   under 0.001 % at the OTAs' gain
and x (wire estimates and extraction)
cap_cmim perimeter term                       none, since every capacitor is made of
                                              the same unit
OTA1's lag through C1a and C1b in phase 2     estimated at 2e-4 of C1a's charge a
                                              period, in quadrature with it
============================================  ========================================

The following table gives the model's notch from ``signoff sim
signoff/bakquad.toml model_blocks --corner tt,slow_cold,fast_hot --at
speed=0,1 --samples 0 -j 2`` on the circuits of commit 876f928
(integrator extracted, the other blocks schematic, mismatch off), beside
the notch bench's notch.freq_error_pct in the clean-clone CI run of
commit 0e21d1a (the same circuits, integrator extracted, the other blocks
schematic).

===========================  ========  ==========  ==========  ========  ==========  ==========
Figure (%)                   tt, 1     slow_cold,  fast_hot,   tt, 0     slow_cold,  fast_hot,
                                       1           1                     0           0
===========================  ========  ==========  ==========  ========  ==========  ==========
Model, notch error           -0.423    -0.383      -0.462      -0.486    -0.455      -0.520
Model, moved by OTA2's lag   +0.161    +0.198      +0.135      +0.098    +0.125      +0.078
Notch bench                  -0.368    -0.210      -0.444      -0.473    -0.448      -0.489
Model less notch bench       -0.055    -0.173      -0.018      -0.013    -0.007      -0.031
===========================  ========  ==========  ==========  ========  ==========  ==========

The model agrees within 0.06 % at five of the six cases. At slow_cold,
speed 1 it lies 0.173 % below the transistors. Across speed 1 the
remainder is 33 times the settling fraction of section 2 (5.3e-3, 1.7e-3
and 5.6e-4 at slow_cold, tt and fast_hot) to within 3 %, which points at
the signed remainder of the steps at the phases' ends. The model does not
hold it yet. The two-pole remainder from the OTA block's crossover and
phase margin changes sign between the cases, so it does not describe it
either, and a block that reads the remainder of each integrator's step
is still to be built.

4 Spread from the mismatch coefficients
=======================================

``bakquad/spread.py`` estimates the output offset's sigma from the kit's
Pelgrom coefficients without a mismatch run. It adds in power OTA1's
input-pair threshold difference through the balance gain, and, for each
NMOS switch with a channel end on sn, the charge that its threshold
spread (W L Cox dVt) and its length spread (channel charge times dL / L)
leave on sn, half of it for a switch with one end on sn. It reads the
switches from ``circuits/integrator.sp`` and the coefficients and oxide
thickness from the kit's model files.

It gives 0.55 to 0.62 mV, nearly all from the switches, against 0.18 to
0.34 mV for the transistors over six samples in the CI run of commit
668233c: it overestimates by about two. The half share of a through
switch's charge and the fixed 0.45 V threshold in the overdrive are
assumptions that no run has checked; the clock generator's mismatch,
which skews a switch against its dummy, is left out.

5 Figures that the Miller fault moves
=====================================

The planted fault ``tests/faults/miller_halved.patch`` halves the OTAs'
Miller capacitor; in CI it is caught by the phase margin row.
``make fault-model`` runs the block benches and the model with and
without it, on the schematic, since the patched copy's layout no longer
matches its schematic. The run on commit 07eb771 of 2026-12-24, at
speed 1, moved the figures in the following table (without / with the
fault).

==================================  ================  ================  ================
Figure                              tt                slow_cold         fast_hot
==================================  ================  ================  ================
OTA loop crossover (MHz)            10.97 / 19.15     9.01 / 15.93      12.88 / 22.16
OTA loop phase margin (deg)         66.6 / 43.5       68.0 / 45.6       65.5 / 41.9
Settling left of a phase            1.5e-3 / 1.5e-5   4.9e-3 / 9.4e-5   5.1e-4 / 2.7e-6
Notch error (%)                     -0.72 / -0.64     -0.88 / -0.64     -0.68 / -0.66
Output offset (mV)                  -1.97 / -2.00     -0.33 / -0.30     -3.93 / -3.87
==================================  ================  ================  ================

The model's settling takes the crossover alone, so the halved capacitor
shortens its time constant and moves the notch up by 0.03 to 0.24 %; the
lost phase margin, which would ring, does not enter the model. THD and
the OTA gain do not move. The schematic's offsets differ from the
extracted integrator's, whose CA was sized for its drawn strays.
