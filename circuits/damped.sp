* ------------------------------------------------------------------
* damped.sp   damped integrator with unswitched input branch
* ------------------------------------------------------------------
.subckt damped vin v1 out agnd vbp vbn full fullb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* OTA2; its offset only shifts v1
xota agnd sn out vbp vbn full fullb vdd vss ota

* Capacitors, same 50 fF cap_cmim unit as the undamped integrator
xd   sn  out  cap_cmim w=5.77u l=5.77u m=83
xci  sn  vin  cap_cmim w=5.77u l=5.77u m=59
xcb  x   ab   cap_cmim w=5.77u l=5.77u m=8
xce  x   ae   cap_cmim w=5.77u l=5.77u m=2

* Cb samples v1 in phase 2 and delivers it non-inverted in phase 1
xsab ab v1   p2  p2b  vdd vss tgate w=4u   l=0.5u   $ 1.7 kohm at slow_cold for 400 fF
xrab ab agnd p1e p1eb vdd vss tgate w=0.5u l=0.13u

* Ce is discharged in phase 2 and damps vout in phase 1
xsae ae out  p1  p1b  vdd vss tgate w=1u   l=0.5u
xrae ae agnd p2e p2eb vdd vss tgate w=0.5u l=0.13u

* Shared B plate of Cb and Ce
xrx  x  agnd p2e p2eb vdd vss tgate w=1.2u l=0.13u   $ scaled with Cb + Ce
xsx  x  sn   p1e p1eb vdd vss tgate w=1.2u l=0.13u
xdx  sn sn   p1eb p1e vdd vss tgate w=0.6u l=0.13u

* Wire estimates
cwsn  sn  vss 10f
cwout out vss 40f   $ with OTA2's own output wire
cwx   x   vss 4f
cwab  ab  vss 3f
cwae  ae  vss 3f

.ends damped
