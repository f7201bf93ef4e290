clkgen bench: phase gaps, leads, edges and current at 5.12 MHz
* ------------------------------------------------------------------
* clkgen.sp   clock generator timing and supply current
* ------------------------------------------------------------------

.param tck   = 195.3125n
.param tdel  = 20n

* ==================================================================
* Supply and clock
* ==================================================================
vsup  vdd 0 {vdd}
vss   vss 0 0
vck   cks 0 pulse(0 {vdd} {tdel} 1n 1n {tck/2-1n} {tck})
rck   cks ck 50

* ==================================================================
* Device under test
* ==================================================================
xdut ck p1 p1b p1e p1eb p2 p2b p2e p2eb phi2 vdd vss clkgen

* switch gate loads, 0.5 pF each, next-stage sampler 200 fF
xc1   p1   vss cap_cmim w=18.2u l=18.2u
xc2   p1b  vss cap_cmim w=18.2u l=18.2u
xc3   p1e  vss cap_cmim w=18.2u l=18.2u
xc4   p1eb vss cap_cmim w=18.2u l=18.2u
xc5   p2   vss cap_cmim w=18.2u l=18.2u
xc6   p2b  vss cap_cmim w=18.2u l=18.2u
xc7   p2e  vss cap_cmim w=18.2u l=18.2u
xc8   p2eb vss cap_cmim w=18.2u l=18.2u
xc9   phi2 vss cap_cmim w=11.5u l=11.5u

.option method=gear reltol=1e-4

* The operating point diverges at ss and -20 C without a starting guess.
* These nodes hold the ck-low state and do not bias the solution.
.nodeset v(p1)=0 v(p1e)=0 v(p2)={vdd} v(p2e)={vdd} v(phi2)={vdd}

.control
set num_threads=1
save v(vdd) v(ck) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(phi2) i(vsup)
tran 20p 1000n

* ------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------
meas tran vsupply avg v(vdd) from=100n to=110n
let vh  = vsupply/2
let v10 = vsupply*0.1
let v90 = vsupply*0.9

let gap12   = 1
let gap21   = 1
let gapphi  = 1
let lead1   = 1
let lead2   = 1
let phlead  = 1
let skew    = 0
let edge    = 0
let misses  = 0

* ------------------------------------------------------------------
* Edge times, cycles 2 to 4
* ------------------------------------------------------------------
foreach k 2 3 4
  let tm = -1
  meas tran tm when v(p1)=$&vh fall=$k
  let p1f = tm
  let tm = -1
  meas tran tm when v(p1)=$&vh rise=$k
  let p1r = tm
  let tm = -1
  meas tran tm when v(p1b)=$&vh fall=$k
  let p1bf = tm
  let tm = -1
  meas tran tm when v(p1b)=$&vh rise=$k
  let p1br = tm
  let tm = -1
  meas tran tm when v(p1e)=$&vh fall=$k
  let p1ef = tm
  let tm = -1
  meas tran tm when v(p1e)=$&vh rise=$k
  let p1er = tm
  let tm = -1
  meas tran tm when v(p1eb)=$&vh fall=$k
  let p1ebf = tm
  let tm = -1
  meas tran tm when v(p1eb)=$&vh rise=$k
  let p1ebr = tm
  let tm = -1
  meas tran tm when v(p2)=$&vh fall=$k
  let p2f = tm
  let tm = -1
  meas tran tm when v(p2)=$&vh rise=$k
  let p2r = tm
  let tm = -1
  meas tran tm when v(p2b)=$&vh fall=$k
  let p2bf = tm
  let tm = -1
  meas tran tm when v(p2b)=$&vh rise=$k
  let p2br = tm
  let tm = -1
  meas tran tm when v(p2e)=$&vh fall=$k
  let p2ef = tm
  let tm = -1
  meas tran tm when v(p2e)=$&vh rise=$k
  let p2er = tm
  let tm = -1
  meas tran tm when v(p2eb)=$&vh fall=$k
  let p2ebf = tm
  let tm = -1
  meas tran tm when v(p2eb)=$&vh rise=$k
  let p2ebr = tm
  let tm = -1
  meas tran tm when v(phi2)=$&vh fall=$k
  let phf = tm
  let tm = -1
  meas tran tm when v(p1)=$&v10 rise=$k
  let e1a = tm
  let tm = -1
  meas tran tm when v(p1)=$&v90 rise=$k
  let e1b = tm
  let tm = -1
  meas tran tm when v(p1)=$&v90 fall=$k
  let e2a = tm
  let tm = -1
  meas tran tm when v(p1)=$&v10 fall=$k
  let e2b = tm

  * a failed meas leaves tm at -1
  let found = vector(20)
  let found[0]  = p1f
  let found[1]  = p1r
  let found[2]  = p1bf
  let found[3]  = p1br
  let found[4]  = p1ef
  let found[5]  = p1er
  let found[6]  = p1ebf
  let found[7]  = p1ebr
  let found[8]  = p2f
  let found[9]  = p2r
  let found[10] = p2bf
  let found[11] = p2br
  let found[12] = p2ef
  let found[13] = p2er
  let found[14] = p2ebf
  let found[15] = p2ebr
  let found[16] = phf
  let found[17] = e1b
  let found[18] = e2b
  let found[19] = e1a
  if vecmin(found) < 0
    let misses = misses + 1
  end

  * p1 falls in cycle k before p2 rises, p2 falls before p1 rises, and
  * phi2 falls no later than p2e
  let t2r   = (p2er + p2r - abs(p2er - p2r))/2
  let t1r   = (p1er + p1r - abs(p1er - p1r))/2
  let x     = t2r - p1f
  let gap12 = (gap12 + x - abs(gap12 - x))/2
  let x     = t1r - p2f
  let gap21 = (gap21 + x - abs(gap21 - x))/2
  let x      = t1r - phf
  let gapphi = (gapphi + x - abs(gapphi - x))/2
  let x     = p1f - p1ef
  let lead1 = (lead1 + x - abs(lead1 - x))/2
  let x     = p2f - p2ef
  let lead2 = (lead2 + x - abs(lead2 - x))/2
  let x      = p2ef - phf
  let phlead = (phlead + x - abs(phlead - x))/2

  * complement skew and p1 edge, worst of the cycle
  let d = vector(8)
  let d[0] = abs(p1r - p1bf)
  let d[1] = abs(p1f - p1br)
  let d[2] = abs(p1er - p1ebf)
  let d[3] = abs(p1ef - p1ebr)
  let d[4] = abs(p2r - p2bf)
  let d[5] = abs(p2f - p2br)
  let d[6] = abs(p2er - p2ebf)
  let d[7] = abs(p2ef - p2ebr)
  let x    = vecmax(d)
  let skew = (skew + x + abs(skew - x))/2
  let x    = e1b - e1a
  let edge = (edge + x + abs(edge - x))/2
  let x    = e2b - e2a
  let edge = (edge + x + abs(edge - x))/2
end

* ------------------------------------------------------------------
* Supply current over three whole cycles
* ------------------------------------------------------------------
let tstart = 20n + 195.3125n
let tstop  = 20n + 4*195.3125n
meas tran iavg avg i(vsup) from=$&tstart to=$&tstop

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
echo "meas_misses = $&misses"
if misses = 0
  let gap12_ns    = gap12*1e9
  let gap21_ns    = gap21*1e9
  let gapphi2_ns  = gapphi*1e9
  let lead1_ns    = lead1*1e9
  let lead2_ns    = lead2*1e9
  let phi2_lead_ns = phlead*1e9
  let skew_ns     = skew*1e9
  let edge_ns     = edge*1e9
  let idd_ua      = -iavg*1e6
  echo "gap12_ns = $&gap12_ns"
  echo "gap21_ns = $&gap21_ns"
  echo "gapphi2_ns = $&gapphi2_ns"
  echo "lead1_ns = $&lead1_ns"
  echo "lead2_ns = $&lead2_ns"
  echo "phi2_lead_ns = $&phi2_lead_ns"
  echo "skew_ns = $&skew_ns"
  echo "edge_ns = $&edge_ns"
  echo "idd_ua = $&idd_ua"
end
rusage time
.endc

.end
