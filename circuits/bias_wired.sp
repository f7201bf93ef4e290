* ------------------------------------------------------------------
* bias_wired.sp   schematic bias with its wire estimates
* ------------------------------------------------------------------
* The drawn bias holds devices only, and its extraction brings its own
* wiring. A bench that simulates the schematic bias instantiates this
* wrapper beside circuits/bias.sp to keep the estimated wire loads.
.subckt bias_wired vbp vbn vdd vss
xcore  vbp    vbn    vdd  vss  bias
cwp    vbp    vss    20f                                        $ wire estimate
cwn    vbn    vss    10f                                        $ wire estimate
.ends bias_wired
