* ------------------------------------------------------------------
* ota.sp   two-stage Miller OTA with switched tail
* ------------------------------------------------------------------
.subckt ota inp inn out vbp vbn full fullb vdd vss

* vbn and full have no load inside. Only PMOS sources and PMOS
* switches are used, which need vbp and fullb alone.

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
* Input pair and cascoded mirror load
* ------------------------------------------------------------------
xm1    p1     inn    tail tail sg13_lv_pmos w=64u l=1u ng=8         $ gm/ID near 18, offset sigma 0.4 mV
xm2    p2     inp    tail tail sg13_lv_pmos w=64u l=1u ng=8

* PMOS cascodes with their gates on vss
* Their sources settle near 0.45 V, which keeps the pair in
* saturation and leaves room for out1 up to about 0.35 V.
xm1c   d1     vss    p1   p1   sg13_lv_pmos w=16u l=0.5u ng=2
xm2c   out1   vss    p2   p2   sg13_lv_pmos w=16u l=0.5u ng=2

xm3    s3     d1     vss  vss  sg13_lv_nmos w=24u l=1u ng=4         $ area for about 1 mV of offset sigma
xm3c   d1     vcas   s3   vss  sg13_lv_nmos w=24u l=0.5u ng=4
xm4    s4     d1     vss  vss  sg13_lv_nmos w=24u l=1u ng=4
xm4c   out1   vcas   s4   vss  sg13_lv_nmos w=24u l=0.5u ng=4       $ cascode lifts the first-stage gain past the NMOS DIBL limit

* Cascode bias
* The narrow diode runs at a much higher current density than the
* cascodes, which leaves about 0.13 V across xm3 and xm4.
xmcb   vcas   vbp    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2
xmb    vcas   vcas   vss  vss  sg13_lv_nmos w=0.7u l=0.5u

* ------------------------------------------------------------------
* Second stage, four groups of eight 5 uA units
* ------------------------------------------------------------------
xm6    out    out1   vss  vss  sg13_lv_nmos w=64u l=0.5u ng=16      $ sets out1 near 0.3 V, mid-way in the cascode headroom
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
