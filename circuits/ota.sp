* ------------------------------------------------------------------
* ota.sp   two-stage Miller OTA with switched tail
* ------------------------------------------------------------------
.subckt ota inp inn out vbp vbn full fullb vdd vss

* ------------------------------------------------------------------
* Tail, four groups of two 5 uA units
* ------------------------------------------------------------------
* Group 0 stays on. Its switch has its gate on vss so that all four
* groups see the same series drop.
xmt0   t0     vbp    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=2     $ copies the bias unit
xst0   tail   vss    t0   vdd  sg13_lv_pmos w=2u l=0.13u
xmt1   t1     vbp    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=2
xst1   tail   fullb  t1   vdd  sg13_lv_pmos w=2u l=0.13u
xmt2   t2     vbp    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=2
xst2   tail   fullb  t2   vdd  sg13_lv_pmos w=2u l=0.13u
xmt3   t3     vbp    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=2
xst3   tail   fullb  t3   vdd  sg13_lv_pmos w=2u l=0.13u

* ------------------------------------------------------------------
* Input pair and PMOS cascodes
* ------------------------------------------------------------------
xm1    p1     inn    tail tail sg13_lv_pmos w=64u l=1u ng=8         $ gm/ID 13 to 30, offset sigma 0.4 mV
xm2    p2     inp    tail tail sg13_lv_pmos w=64u l=1u ng=8

* The cascode bulks sit on vdd, not on their sources. The body effect
* lifts p1 and p2 by 0.09 V (ss) to 0.13 V (ff), which moves the spare
* headroom of the pair up to the cascodes.
xm1c   d1     vss    p1   vdd  sg13_lv_pmos w=16u l=1u ng=2
xm2c   out1   vss    p2   vdd  sg13_lv_pmos w=16u l=1u ng=2

* ------------------------------------------------------------------
* Bleed sinks
* ------------------------------------------------------------------
* They take about 60 % of each pair current before the cascodes, so the
* NMOS load carries less current at the same Vds and its output
* resistance rises by 2.5 times. Every finger is the 4 um bias unit,
* because narrower NMOS fingers carry up to 20 % less per micron. The
* two-high stack is half a unit and stays on; the switched pair adds
* two units per side at full bias.
xb1a   p1     vbn    bm1  vss  sg13_lv_nmos w=4u l=1u
xb1c   bm1    vbn    vss  vss  sg13_lv_nmos w=4u l=1u
xb1b   p1     vbn    bs   vss  sg13_lv_nmos w=8u l=1u ng=2
xb2a   p2     vbn    bm2  vss  sg13_lv_nmos w=4u l=1u
xb2c   bm2    vbn    vss  vss  sg13_lv_nmos w=4u l=1u
xb2b   p2     vbn    bs   vss  sg13_lv_nmos w=8u l=1u ng=2
xsb    bs     full   vss  vss  sg13_lv_nmos w=4u l=0.13u         $ carries both switched sinks

* ------------------------------------------------------------------
* NMOS load, cascoded on the output side
* ------------------------------------------------------------------
* The diode side has no cascode. Vgs of xm3 is only 0.09 to 0.13 V at
* fast_hot, too little for a second device, and s4 sits near it anyway.
xm3    d1     d1     vss  vss  sg13_lv_nmos w=24u l=1u ng=4         $ weak inversion, needs only 0.12 V
xm4    s4     d1     vss  vss  sg13_lv_nmos w=24u l=1u ng=4
xm4c   out1   vcas   s4   vss  sg13_lv_nmos w=48u l=2u ng=8         $ L=2 for gm/gds near 20 at 0.14 V

* Cascode bias, two weak-inversion diodes on one unit
* vcas follows the NMOS threshold (0.28 V at fast_hot, 0.42 V at tt,
* 0.55 V at slow_cold). A single strong-inversion diode tracks the wrong
* way with temperature and leaves xm4c in triode at fast_hot.
xmcb   vcas   vbp    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2
xmbt   vcas   vcas   nb   vss  sg13_lv_nmos w=56u l=2u ng=8
xmbb   nb     nb     vss  vss  sg13_lv_nmos w=40u l=2u ng=8

* ------------------------------------------------------------------
* Second stage, four groups of eight 5 uA units
* ------------------------------------------------------------------
* Three quarters of the driver are switched off with the load groups,
* so its current density and out1 stay the same at both biases.
xm6    out    out1   vss  vss  sg13_lv_nmos w=24u l=0.5u ng=6       $ gm/ID 14 to 23, out1 0.26 to 0.38 V
xm6b   out    g6     vss  vss  sg13_lv_nmos w=72u l=0.5u ng=18
xs6    g6     full   out1 vss  sg13_lv_nmos w=2u l=0.13u
xs6d   g6     fullb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xml0   l0     vbp    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=8
xsl0   out    vss    l0   vdd  sg13_lv_pmos w=8u l=0.13u ng=2
xml1   l1     vbp    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=8
xsl1   out    fullb  l1   vdd  sg13_lv_pmos w=8u l=0.13u ng=2
xml2   l2     vbp    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=8
xsl2   out    fullb  l2   vdd  sg13_lv_pmos w=8u l=0.13u ng=2
xml3   l3     vbp    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=8
xsl3   out    fullb  l3   vdd  sg13_lv_pmos w=8u l=0.13u ng=2

* ------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------
xcc    out    nz     cap_cmim w=30.6u l=30.6u                      $ 1.4 pF, gm1/Cc near 30 MHz
xrz    nz     out1   vss  rppd w=1u l=4u b=0                         $ about 1 kOhm, zero beyond the second pole

.ends ota
