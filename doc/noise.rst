.. ----------------------------------------------------------------------
.. noise.rst   passband output noise estimate
.. ----------------------------------------------------------------------

=======================
Passband output noise
=======================

1 Method
========

The output noise is an estimate. ngspice has no periodic noise analysis
and its devices are silent in a transient, so the noise of the clocked
filter cannot be simulated as one run. The bench ``noise``
(``benches/noise.py``) combines two parts instead:

1. ``.noise`` of each OTA in its held phases, with the kit's device noise.
2. The sampled-data transfer of every noise charge and every OTA noise
   sample to vout, from the charge equations of both integrators
   (``bakquad/noise.py``).

The output is read at the end of phase 2, as the next stage samples it,
and its density is integrated from 1 Hz to the notch at fclk/75.3, which
holds the poles at fclk/90. The band is 68.0 kHz at speed 1 and 17.0 kHz
at speed 0.

1.1 Held phases
---------------

Each integrator is held in phase 1 and in phase 2 as in the stability
decks, with the same phase-2 loads and the same 1 Mohm DC path, which is
made noiseless. The OTA output closes the loop directly, and a source at
the OTA's non-inverting input refers the noise on the summing node to
the input. The densities of the OTA's own devices and of the bias are
summed, and the switches, the agnd source and the input resistor are
left out. The switches are counted as kT/C below, and the other two lie
outside the block. The default sparse solver is used, and a log that
names KLU fails the run.

From each run the bench takes the input-referred white density and the
flicker coefficient K, fitted as white + K/f below 1 MHz (300 kHz at
speed 0), and the noise bandwidth of the loop from the OTA input to the
summing node. The bandwidth is the integral of that loop's squared gain
up to its first minimum above the -3 dB point, since only feedthrough of
the input source remains beyond it.

1.2 Sampled-data transfer
-------------------------

The charge equations are those of the integrator note (section 2), with
the noise voltage X of sn at the end of each phase in place of the
offset, and charges added to each island. They are solved in the z
domain for vout. With no noise they give the filter's H(z), and with a
constant X they give the drift of the charge balance, both of which the
tests check.

A charge sampled once a period with variance kT C is white from DC to
fclk/2 in the sampled domain, with a one-sided density of 2kT C/fclk.
The plates that are sampled, the capacitance that the opening switch
sees and the island that receives the charge are given in the following
table. The OTAs hold their summing nodes, and their outputs follow the
charge on the integrating capacitor.

==========================  ================================  ===========================================
Sample                      Capacitance                       Enters
==========================  ================================  ===========================================
C1 plate b, phase 1         C1a + C1b + Cs                    sn in phase 2
C1 plate b, phase 2         C1a + C1b + Cs                    sn in phase 2, as b leaves
CP plate q, phase 1         C2 (CP + Cq) / (C2 + CP)          sn in phase 2, as q leaves
CP plate q, phase 2         CP + Cq                           sn in the next phase 1
CA1 plate o1, phase 1       CA + Co1                          the joined o1 and o2
CA2 plate o2, phase 1       CA + Co2                          the joined pair, and sn as o2 leaves
o1 and o2, phase 2          CA + Co1 in series with CA + Co2  sn through CA1, and o2 in the next phase 1
Cb and Ce plate x, phase 1  D (Cb + Ce + Cx) / (D + Ce)       damped summing node in phase 2, as x leaves
Cb and Ce plate x, phase 2  Cb + Ce + Cx                      damped summing node in the next phase 1
==========================  ================================  ===========================================

The strays are those of the extracted integrator (Cs 20 fF, Cq 95 fF, Co1
69 fF, Co2 96 fF) and the wire estimate on x (4 fF). The capacitors are
the drawn unit counts at the nominal unit.

The OTA white noise is sampled at the end of each phase with a variance
equal to the white density times the loop's noise bandwidth in that
phase. Each sample is white in the sampled domain, so the white noise
folds into the band by the bandwidth over fclk. The two samples of a
period are independent. The flicker stays below fclk/2 and is taken as
one process, with the phase-1 sample half a period ahead of the phase-2
sample. The exchange of CA and CP then cancels it at DC, as it cancels
the offset, and leaves a transfer that rises with frequency.

The charge equations give a white-noise gain of 50 from each sample of
OTA1 to vout near DC (rms over the two samples of a period). Because the
DC gain is -1, this is also its gain referred to vin. The review's
estimate of about 28 was not reproduced, and its source was not traced.
Most of the gain comes from the CA pair and CP, which sample X in phase 1
and return it in phase 2.

2 Poly-resistor check
=====================

Every run first checks that the kit's poly resistors make noise in
``.noise``. The rppd of the bias core (0.5 by 38 um) carries 5 uA from a
noiseless current source, its resistance is taken from the operating
point, and the white part of its ``.noise`` density, fitted as above, is
compared with 4kTR at the corner's temperature. The run fails outside
±3 %. The rppd also shows a body flicker term under its bias current,
which is why the white part alone is compared. In every run of section 3
the ratio was 1.0001.

3 Results
=========

The figures below come from
``signoff sim signoff/bakquad.toml noise --corner tt,slow_cold,fast_hot
--at speed=0,1 --samples 0 -j 2 --out build/noise`` (``make noise``),
with the OTAs and bias as schematics. Every figure except the CPU time
is an estimate. The output noise and its parts at each corner and speed
are given in the following table, in uV rms over the band.

============  =====  ======  =====  ======  =================  =====  =====
Corner        Speed  Output  kT/C   OTA1    OTA1 flicker part  OTA2   CPU
============  =====  ======  =====  ======  =================  =====  =====
tt            1      1073    495    950     31                 49     2.2 s
tt            0      1050    495    925     26                 47     3.3 s
slow_cold     1      942     454    824     28                 44     2.5 s
slow_cold     0      918     454    796     25                 42     3.2 s
fast_hot      1      1218    540    1091    33                 55     2.2 s
fast_hot      0      1203    540    1073    28                 54     3.1 s
Limit                200
============  =====  ======  =====  ======  =================  =====  =====

The estimate misses the specification's 200 uV by 4.6 to 6.1 times at
every corner and speed. This stretch row gates nothing and is printed as
missed. The kT/C part is split by plate in the following table (uV rms,
the same at both speeds, because the band scales with the clock).

============  =====  =====  =======  ======
Corner        C1     CP     CA pair  Cb, Ce
============  =====  =====  =======  ======
tt            127    261    397      56
slow_cold     116    240    364      52
fast_hot      138    285    433      62
============  =====  =====  =======  ======

The OTA figures from ``.noise`` are given in the following table. The
sample is the rms noise that the summing node holds at the end of each
phase (white density times bandwidth). OTA2 has the same white density
and corner as OTA1.

============  =====  ==========  ======  ==================  ==============  ==================
Corner        Speed  White       Corner  OTA1 bandwidth      OTA1 sample     OTA2 sample
                     (nV/√Hz)    (kHz)   φ1, φ2 (MHz)        φ1, φ2 (uV)     φ1, φ2 (uV)
============  =====  ==========  ======  ==================  ==============  ==================
tt            1      14.8        173     19.3, 17.3          65, 61          77, 79
tt            0      22.5        56      8.0, 7.0            64, 59          76, 78
slow_cold     1      14.4        157     15.2, 13.8          56, 54          68, 70
slow_cold     0      22.1        50      6.1, 5.4            54, 51          66, 68
fast_hot      1      15.5        187     23.4, 20.6          75, 70          88, 90
fast_hot      0      23.2        61      10.2, 8.8           74, 69          88, 90
============  =====  ==========  ======  ==================  ==============  ==================

The sample hardly changes with the bias, because the white density falls
with the pair's gm as the loop bandwidth rises with it. The output noise
is therefore set by the compensation capacitor, the CA exchange gain and
the CA and CP plates, not by the supply current. OTA1 gives 77 to 80 %
of the output power, and the kT/C of the CA and CP plates most of the
rest. The review expected 0.4 to 0.6 mV, and this estimate is
about twice that, mostly from the larger gain of section 1.2.

4 Limits of the estimate
========================

The following are not modelled, and none of their errors was measured:

1. The plate switches of CP and CA (3 um) filter the summing node's
   noise before their plates sample it, at about 25 to 40 MHz. Only the
   loop's bandwidth is applied, so the OTA1 part is overstated, by about
   20 % at speed 1 on a one-pole hand estimate.
2. The second stage's noise, which ``.noise`` shows on the summing node
   up to 1 GHz beyond the loop's bandwidth, is left out for the same
   reason.
3. Each kT/C sample takes the capacitance seen by its own switch with
   ideal OTAs, and the samples are independent.
4. The bias noise is counted in both OTAs as if uncorrelated. The agnd
   source and the 1 kohm input resistor are left out.
5. The charge equations null the OTA1 drift at 130.2 units of CA with the
   extracted strays, against the drawn 133 units that the balance bench
   found. The flicker part (25 to 33 uV) uses the drawn 133 units and
   includes the residual drift that the equations predict.
6. The capacitors are taken at the nominal unit at every corner, and
   flicker above fclk/2 that aliases into the band is left out.
