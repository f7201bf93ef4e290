* ------------------------------------------------------------------
* integrator.sp   offset-compensated continuous-feedback integrator
* ------------------------------------------------------------------
.subckt integrator vin vfb out agnd ref vbp vbn full fullb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss ca=128

* OTA1, never left without feedback through C2
xota ref sn out vbp vbn full fullb vdd vss ota

* Capacitors, all of one 50 fF cap_cmim unit (5.77 um square). Top
* plates face the switched or virtual-ground side.
xc2  sn  out  cap_cmim w=5.77u l=5.77u m=39
xc1a b   a1   cap_cmim w=5.77u l=5.77u m=2
xc1b b   a2   cap_cmim w=5.77u l=5.77u m=2
xcp  q   out  cap_cmim w=5.77u l=5.77u m=129
* CA in units: 128 is the null that the balance testbench finds, 0.3 %
* under the balance derived with the estimated strays
xca1 sn  o1   cap_cmim w=5.77u l=5.77u m={ca}
xca2 o2  agnd cap_cmim w=5.77u l=5.77u m={ca}

* Input branches, both inverting and non-delayed
xsa1 a1 vin  p2  p2b  vdd vss tgate w=1u   l=0.5u   $ L=0.5 keeps 0.15 V overdrive at 0.55 V
xra1 a1 agnd p1e p1eb vdd vss tgate w=0.5u l=0.13u
xsa2 a2 vfb  p2  p2b  vdd vss tgate w=1u   l=0.5u
xra2 a2 agnd p1e p1eb vdd vss tgate w=0.5u l=0.13u
xrb  b  agnd p1e p1eb vdd vss tgate w=0.3u l=0.13u   $ settles 200 fF at agnd
xsb  b  sn   p2e p2eb vdd vss tgate w=0.3u l=0.13u   $ small, least charge into sn

* Offset exchange. These carry 25 fC per phase for 5 mV of offset and
* must settle it to 0.1 %, so each is 2 kOhm or less at slow_cold.
xsq  q  sn   p1e p1eb vdd vss tgate w=4u   l=0.13u   $ 820 ohm at slow_cold
xrq  q  agnd p2e p2eb vdd vss tgate w=4u   l=0.13u
xro1 o1 agnd p1e p1eb vdd vss tgate w=4u   l=0.13u
xso2 o2 sn   p1e p1eb vdd vss tgate w=4u   l=0.13u
xsm  o1 o2   p2e p2eb vdd vss tgate w=4u   l=0.13u

* Half-size dummies on sn, switched in antiphase, take back the channel
* charge that each sn switch releases when it opens.
xdb  sn sn   p2eb p2e vdd vss tgate w=0.15u l=0.13u
xdq  sn sn   p1eb p1e vdd vss tgate w=2u   l=0.13u
xdo2 sn sn   p1eb p1e vdd vss tgate w=2u   l=0.13u

.ends integrator
