.. ----------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------

============
Design notes
============

Each failure met during the design is listed with its cause and its fix.
An entry whose fix is still open says so, and its row stands in
``signoff/pending``.

1 Circuits
==========

1.1 Signal switches at minimum length
-------------------------------------

A first cut of the signal switches at L = 0.13 um reached 32 kohm at 0.55 V
and slow_cold, with 14 mV of overdrive. The cause is the reverse short-channel
effect of the sg13_lv NMOS, whose threshold at slow_cold falls from 0.514 V at
0.13 um to 0.364 V at 0.5 um. The signal switches (C1 plate A, Cb, Ce) were
moved to L = 0.5 um, which gives 0.161 V of overdrive at agnd + 0.2 V.

1.2 Cb plate-B switch
---------------------

A 0.3 um switch on the shared B plate of Cb and Ce took 39 ns to settle
against a 30 ns target. Its width was scaled with the capacitance to 1.2 um.

1.3 OTA gain with a plain mirror load
-------------------------------------

The NMOS of this kit reaches an intrinsic gain of only 20 to 30, and about 15
at 0.15 V of drain voltage. A plain mirror load gave about 67 dB open loop at
tt, so the first stage got a cascoded NMOS mirror and PMOS cascodes above the
pair. At fast_hot the cascodes are left with 0.12 to 0.15 V, and the loop gain
at 1 kHz is still only 58.5 dB at full bias and 46 dB at quarter bias in the
ota_ac testbench (feedback factor 0.4). In the stability bench, where the DC
path makes the feedback factor near one at 1 kHz, it is 66.8 dB and 54.4 dB.
This is open.

1.4 Clock generator operating point at slow_cold
------------------------------------------------

The operating point of the clock generator failed at ss and -20 C, with every
node NaN after gmin and source stepping. Its testbench gives a nodeset for the
ck-low state of the phases.

1.5 Notch moved by the unswitched Ci
------------------------------------

Because Ci is unswitched while Ce damps vout only in phase 1, the input also
acts on vout at the end of phase 1, half a clock period before each sample.
The charge equations then hold a term Ci (Ce / D) (1 - z^-1/2) (1 - z^-1)
beside the sampled-data numerator. For a continuous input the model puts the
notch at fclk/75.78 (-0.63 %) with a depth of 67 dB, where the sampled-data
transfer function alone gives fclk/75.33. The notch bench measures the
continuous-input notch. The unit counts are not changed yet.

1.6 Output offset
-----------------

The whole filter shows an output offset of 19.9 mV at tt and speed 1 (one
mismatch sample, model bench, schematic), against 3 mV. The spread between
samples is small (0.25 mV sigma over two samples), so the offset is
systematic. It corresponds to about 2 fC per clock period left on sn, which
the loop returns through C1b (1 mV for each 0.1 fC).

Attempt 1 added half-size dummies on every floating plate that later
carries its charge into sn (b, q, o1 and o2), beside the three on sn. The
offset rose to 24 mV (two samples, same bench), so the dummies were taken
out again and the charge is not from those switches alone. The cause is
open.

2 Benches and simulation
========================

2.1 Single input step in phase 2
--------------------------------

The first notch bench fitted a second-order system to the response to one
step. The step fell in phase 2, where Ce is disconnected, so the fit saw
Ci (1 + Ce / D) in place of Ci and put the notch 1.6 % low. The bench now
makes one step in the middle of phase 2 and one in the middle of phase 1,
samples vin at the ends of both phases, and fits a model with a half-sample
path, which gives the response to a continuous tone.

2.2 Loose tolerance and the offset
----------------------------------

With reltol = 1e-3 the output of the whole filter drifted by 0.19 mV per
clock period more than with reltol = 1e-4, over 20 periods at tt. Every
whole-filter run therefore keeps reltol = 1e-4.

2.3 Step ceiling on the clock edges
-----------------------------------

The whole filter stopped with "timestep too small" on node clk at 830 ns,
the first edge on which the divider counts, whenever the step ceiling was
the default of a fiftieth of a filter period. A ceiling of 2 ns fixed it at
tt, where 5 ns did not.

2.4 Clock controller at transistor level
----------------------------------------

With the synthesised clock controller as transistor-level kit cells, an
iteration cost about 4 ms against 1 ms without it, and a filter period in
slow mode about 20 s of CPU. The whole-filter benches therefore run the same
synthesised netlist of kit cells as a gate-level co-simulation in Icarus
(d_cosim), with its three outputs driven through transistor-level kit
buffers (sg13g2_buf_2). The transistor-level netlist of the controller is
still built (``build/clkctl/clkctl.sp``).

2.5 Operating point of the held loops
-------------------------------------

A 1 Tohm DC path from each OTA output to its summing node railed the output,
because the input pair's gate leakage is about 30 pA at tt. A 1 MH choke in
its place kept its flux through ngspice's transient operating point. The
stability bench uses 1 Mohm. With all six held loops in one deck, and with
the next stage's load behind a switch that is open, the operating point had
no solution and the loop gain read 23 dB at 100 Hz. Each loop is now a deck of
its own, and each load is tied on only in the phase that closes its switch.
The copied cells also brought their OTA output out on a port named x, which
is the name of the damped integrator's shared B plate, and shorted the two.
The ports are now ota_out and sum_tap.

2.6 Whole-filter operating point at slow_cold
---------------------------------------------

The whole-filter transients stopped at slow_cold with "Transient op failed,
timestep too small". The clock generator's operating point diverges at ss and
-20 C, as in its own testbench. The decks now give a nodeset for the state
that reset holds (ck low: p1 and p1e low, p2, p2e and phi2 high).

2.7 Start-up bench under the planted fault
------------------------------------------

With the start-up device disconnected, the 1 ms ramp at slow_cold and speed 0
stopped with "timestep too small" on node agnd, so the faulted run gave no
figure instead of a failing one. The step ceiling of that ramp was lowered
from 1 us to 0.2 us, after which the faulted run prints 1e6 us and the
unfaulted runs keep their figures.

2.8 Start-up measure
--------------------

A start-up time taken with "meas ... cross=last" failed when the current
never entered its band, which voided the run. The bench takes the last time
outside the band from the samples and prints 1e6 us when the current never
settles.

3 Logic
=======

3.1 Pin directions after mapping
--------------------------------

Yosys reported the outputs as undriven after dfflibmap, because the liberty
had not been read as cell views. ``read_liberty -lib`` before ``read_slang``
fixed it.

3.2 Missed zero-length pulses
-----------------------------

The first clock monitor of the RTL testbench waited before each check and
missed two changes of ck in one time step. The monitor now never waits.
