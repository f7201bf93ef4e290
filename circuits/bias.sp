* ------------------------------------------------------------------
* bias.sp   constant-gm beta-multiplier reference with start-up
* ------------------------------------------------------------------
.subckt bias vbp vbn vdd vss

* ------------------------------------------------------------------
* Core
* ------------------------------------------------------------------
* PMOS mirror
xmp1   vbn    vbp    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2     $ the 5 uA unit that every OTA source copies
xmp2   vbp    vbp    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2     $ diode, sets vbp

* NMOS pair
xmn1   vbn    vbn    vss  vss  sg13_lv_nmos w=4u l=1u           $ weak inversion at 5 uA, L for matching
xmn2   vbp    vbn    nr   vss  sg13_lv_nmos w=4u l=1u m=8       $ K = 8 puts n.Vt.ln(K) across the resistor

* Degeneration resistor
xr1    nr     vss    vss       rppd w=0.5u l=38u b=0            $ 19.4 kOhm nominal, 76 squares

* ------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------
xmpu   kick   vss    vdd  vdd  sg13_lv_pmos w=0.15u l=10u       $ weak pull-up, well under 1 uA
xmdet  kick   vbn    vss  vss  sg13_lv_nmos w=4u l=1u           $ copies xmn1, sinks the design current once running
xmst   vbp    kick   vbn  vss  sg13_lv_nmos w=1u l=0.5u         $ pulls vbp down into vbn while vbn is low

.ends bias
