* ------------------------------------------------------------------
* clkgen.sp   non-overlapping two-phase clock generator
* ------------------------------------------------------------------
* p1 is high while ck is high, p2 while ck is low.
.subckt clkgen ck p1 p1b p1e p1eb p2 p2b p2e p2eb phi2 vdd vss

* ==================================================================
* Input buffer
* ==================================================================
xckbn  ckb  ck   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ small load on the 50 ohm source
xckbp  ckb  ck   vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
xcktn  ckt  ckb  vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xcktp  ckt  ckb  vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1

* ==================================================================
* Phase 1
* ==================================================================

* enable: ck high and p2 low for the gap delay
xe1na  e1n  ckt  x1s  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ series pair, twice the inverter width
xe1nb  x1s  g2   vss  vss sg13_lv_nmos w=1u    l=0.13u ng=1
xe1pa  e1n  ckt  vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
xe1pb  e1n  g2   vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
xe1n   e1   e1n  vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
xe1p   e1   e1n  vdd  vdd sg13_lv_pmos w=1.4u  l=0.13u ng=1

* lead delay: two long-channel stages, about 0.8 ns
xl1an  l1a  e1n  vss vss sg13_lv_nmos w=0.3u  l=1.2u  ng=1  $ long L sets the delay with little area
xl1ap  l1a  e1n  vdd vdd sg13_lv_pmos w=0.7u  l=1.2u  ng=1
xl1bn  e1dn l1a  vss vss sg13_lv_nmos w=0.3u  l=1.2u  ng=1
xl1bp  e1dn l1a  vdd vdd sg13_lv_pmos w=0.7u  l=1.2u  ng=1

* main phase: e1 after the lead delay, so that p1 rises and falls 1 ns
* after p1e and the dummies on sn switch clear of the plates' edges
xm1n   m1   e1dn vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xm1p   m1   e1dn vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
xm1nn  m1n  m1   vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
xm1np  m1n  m1   vdd  vdd sg13_lv_pmos w=1.4u  l=0.13u ng=1

* p1e and p1eb drivers
xa1en  a1e  e1   vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ fanout 4 into the output stage
xa1ep  a1e  e1   vdd vdd sg13_lv_pmos w=3.5u  l=0.13u ng=2
xo1en  p1e  a1e  vss vss sg13_lv_nmos w=6u    l=0.13u ng=4  $ 0.5 pF in under 0.5 ns at slow_cold
xo1ep  p1e  a1e  vdd vdd sg13_lv_pmos w=14u   l=0.13u ng=8
xb1en  b1e  e1n  vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
xb1ep  b1e  e1n  vdd vdd sg13_lv_pmos w=3.5u  l=0.13u ng=2
xq1en  p1eb b1e  vss vss sg13_lv_nmos w=6u    l=0.13u ng=4
xq1ep  p1eb b1e  vdd vdd sg13_lv_pmos w=14u   l=0.13u ng=8

* p1 and p1b drivers
xa1n   a1   m1   vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
xa1p   a1   m1   vdd vdd sg13_lv_pmos w=3.5u  l=0.13u ng=2
xo1n   p1   a1   vss vss sg13_lv_nmos w=6u    l=0.13u ng=4
xo1p   p1   a1   vdd vdd sg13_lv_pmos w=14u   l=0.13u ng=8
xb1n   b1   m1n  vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
xb1p   b1   m1n  vdd vdd sg13_lv_pmos w=3.5u  l=0.13u ng=2
xq1n   p1b  b1   vss vss sg13_lv_nmos w=6u    l=0.13u ng=4
xq1p   p1b  b1   vdd vdd sg13_lv_pmos w=14u   l=0.13u ng=8

* gap delay from p1 to phase 2: three long-channel stages
xg1an  g1a  p1   vss vss sg13_lv_nmos w=0.3u  l=1.1u  ng=1  $ about 1.2 ns with the gates below
xg1ap  g1a  p1   vdd vdd sg13_lv_pmos w=0.7u  l=1.1u  ng=1
xg1bn  g1b  g1a  vss vss sg13_lv_nmos w=0.3u  l=1.1u  ng=1
xg1bp  g1b  g1a  vdd vdd sg13_lv_pmos w=0.7u  l=1.1u  ng=1
xg1cn  g1   g1b  vss vss sg13_lv_nmos w=0.3u  l=1.1u  ng=1
xg1cp  g1   g1b  vdd vdd sg13_lv_pmos w=0.7u  l=1.1u  ng=1

* ==================================================================
* Phase 2
* ==================================================================

* enable: ck low and p1 low for the gap delay
xe2na  e2n  ckb  x2s  vss sg13_lv_nmos w=1u    l=0.13u ng=1
xe2nb  x2s  g1   vss  vss sg13_lv_nmos w=1u    l=0.13u ng=1
xe2pa  e2n  ckb  vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
xe2pb  e2n  g1   vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
xe2n   e2   e2n  vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
xe2p   e2   e2n  vdd  vdd sg13_lv_pmos w=1.4u  l=0.13u ng=1

* lead delay
xl2an  l2a  e2n  vss vss sg13_lv_nmos w=0.3u  l=1.2u  ng=1
xl2ap  l2a  e2n  vdd vdd sg13_lv_pmos w=0.7u  l=1.2u  ng=1
xl2bn  e2dn l2a  vss vss sg13_lv_nmos w=0.3u  l=1.2u  ng=1
xl2bp  e2dn l2a  vdd vdd sg13_lv_pmos w=0.7u  l=1.2u  ng=1

* main phase
xm2na  m2   e2n  y2s  vss sg13_lv_nmos w=1u    l=0.13u ng=1
xm2nb  y2s  e2dn vss  vss sg13_lv_nmos w=1u    l=0.13u ng=1
xm2pa  m2   e2n  vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
xm2pb  m2   e2dn vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1
xm2nn  m2n  m2   vss  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1
xm2np  m2n  m2   vdd  vdd sg13_lv_pmos w=1.4u  l=0.13u ng=1

* p2e and p2eb drivers
xa2en  a2e  e2   vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
xa2ep  a2e  e2   vdd vdd sg13_lv_pmos w=3.5u  l=0.13u ng=2
xo2en  p2e  a2e  vss vss sg13_lv_nmos w=6u    l=0.13u ng=4
xo2ep  p2e  a2e  vdd vdd sg13_lv_pmos w=14u   l=0.13u ng=8
xb2en  b2e  e2n  vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
xb2ep  b2e  e2n  vdd vdd sg13_lv_pmos w=3.5u  l=0.13u ng=2
xq2en  p2eb b2e  vss vss sg13_lv_nmos w=6u    l=0.13u ng=4
xq2ep  p2eb b2e  vdd vdd sg13_lv_pmos w=14u   l=0.13u ng=8

* p2 and p2b drivers
xa2n   a2   m2   vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
xa2p   a2   m2   vdd vdd sg13_lv_pmos w=3.5u  l=0.13u ng=2
xo2n   p2   a2   vss vss sg13_lv_nmos w=6u    l=0.13u ng=4
xo2p   p2   a2   vdd vdd sg13_lv_pmos w=14u   l=0.13u ng=8
xb2n   b2   m2n  vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
xb2p   b2   m2n  vdd vdd sg13_lv_pmos w=3.5u  l=0.13u ng=2
xq2n   p2b  b2   vss vss sg13_lv_nmos w=6u    l=0.13u ng=4
xq2p   p2b  b2   vdd vdd sg13_lv_pmos w=14u   l=0.13u ng=8

* phi2 driver
* phi2 has its own copy of the early phase's enable gate, two stages
* ahead of p2e, so that it falls before p2e at any load on p2e: the next
* stage reads vout at C1b's sampling instant, ahead of every release of
* phase 2 (p2e, the damped integrator's plate-B delay, then p2).
xh2na  h2n  ckb  y2h  vss sg13_lv_nmos w=2u    l=0.13u ng=1  $ series pair, twice e2n's
xh2nb  y2h  g1   vss  vss sg13_lv_nmos w=2u    l=0.13u ng=1
xh2pa  h2n  ckb  vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1
xh2pb  h2n  g1   vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u ng=1
xh2n   phi2 h2n  vss vss sg13_lv_nmos w=6u    l=0.13u ng=4  $ 200 fF next-stage load, as p2e's stage
xh2p   phi2 h2n  vdd vdd sg13_lv_pmos w=14u   l=0.13u ng=8

* gap delay from p2 to phase 1
* The feedback is taken from the loaded p2 node, the last of phase 2's
* edges, so that p1 and p1e start only after every phase-2 switch is open.
xg2an  g2a  p2   vss vss sg13_lv_nmos w=0.3u  l=1.1u  ng=1  $ about 1.2 ns, as g1
xg2ap  g2a  p2   vdd vdd sg13_lv_pmos w=0.7u  l=1.1u  ng=1
xg2bn  g2b  g2a  vss vss sg13_lv_nmos w=0.3u  l=1.1u  ng=1
xg2bp  g2b  g2a  vdd vdd sg13_lv_pmos w=0.7u  l=1.1u  ng=1
xg2cn  g2   g2b  vss vss sg13_lv_nmos w=0.3u  l=1.1u  ng=1
xg2cp  g2   g2b  vdd vdd sg13_lv_pmos w=0.7u  l=1.1u  ng=1

* ==================================================================
* Wire loads
* ==================================================================
cwck   ck   vss 2f    $ wire estimate
cwe1n  e1n  vss 2f    $ wire estimate
cwe2n  e2n  vss 2f    $ wire estimate
cwm1   m1   vss 2f    $ wire estimate
cwm2   m2   vss 2f    $ wire estimate
cwa1e  a1e  vss 3f    $ wire estimate
cwb1e  b1e  vss 3f    $ wire estimate
cwa1   a1   vss 3f    $ wire estimate
cwb1   b1   vss 3f    $ wire estimate
cwa2e  a2e  vss 3f    $ wire estimate
cwb2e  b2e  vss 3f    $ wire estimate
cwa2   a2   vss 3f    $ wire estimate
cwb2   b2   vss 3f    $ wire estimate
cwh2n  h2n  vss 3f    $ wire estimate
cwphi2 phi2 vss 5f    $ wire estimate

.ends
