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
