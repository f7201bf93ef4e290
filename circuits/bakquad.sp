* ------------------------------------------------------------------
* bakquad.sp   low-pass-notch biquad, top level
* ------------------------------------------------------------------
.subckt bakquad vin vout phi2 agnd clk speed rst_n vdd vss

* Clock and mode
xctl  clk rst_n speed ck full fullb vdd vss clkctl
xgen  ck p1 p1b p1e p1eb p2 p2b p2e p2eb phi2 vdd vss clkgen

* Bias
xbias vbp vbn vdd vss bias

* Undamped integrator (OTA1 reference on agnd) and damped integrator
xint  vin vout v1 agnd agnd vbp vbn full fullb
+     p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss integrator
xdamp vin v1 vout agnd vbp vbn full fullb
+     p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss damped

* Wire estimates
cwv1   v1   vss 15f
cwvout vout vss 15f

.ends bakquad
