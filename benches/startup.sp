startup: bias start-up after four supply ramps
* ------------------------------------------------------------------
* startup.sp   bias start-up time after supply ramps
* ------------------------------------------------------------------
.param speed = 1
.param vagnd = 0.35

* Ramp shape, every ramp passing 0.6 V
.param ramp  = 1u
.param pause = 0

* ------------------------------------------------------------------
* Supply, analog ground and mode
* ------------------------------------------------------------------
vvdd   vdd    0      pwl(0 0 {0.6/vdd*ramp} 0.6 {0.6/vdd*ramp + pause + 1p} 0.6 {ramp + pause} {vdd})
vref   ref    0      {vagnd}
ragnd  ref    agnd   100

* full follows the ramping supply at speed 1, fullb at speed 0
rfullh full   vdd    {speed > 0.5 ? 50 : 1e12}
rfulll full   0      {speed > 0.5 ? 1e12 : 50}
rfbh   fullb  vdd    {speed > 0.5 ? 1e12 : 50}
rfbl   fullb  0      {speed > 0.5 ? 50 : 1e12}

* ------------------------------------------------------------------
* Bias with both OTAs as its load
* ------------------------------------------------------------------
xbias  vbp    vbn    vdd  0    bias
xota1  agnd   out1   out1 vbp  vbn  full fullb vdd 0 ota
xota2  agnd   out2   out2 vbp  vbn  full fullb vdd 0 ota
cl1    out1   0      1p
cl2    out2   0      1p

* ------------------------------------------------------------------
* Reference: a second bias on a steady supply, held in its conducting
* state by a nodeset, whose current is the design current of the corner
* ------------------------------------------------------------------
vdref  vddref 0      {vdd}
xbref  vbpref vbnref vddref 0 bias
.nodeset v(vbnref)=0.35 v(vbpref)=0.6

.option method=gear reltol=1e-4

.control
set num_threads=1
save time v(vdd) v(xbias.nr) v(xbref.nr)

set worst = 0
set ramps  = ( 1e-6 10e-6 1e-3 2e-6 )
set pauses = ( 0    0     0    5e-6 )
set steps  = ( 2e-9 10e-9 0.2e-6 5e-9 )
foreach k 1 2 3 4
  let r = $ramps[$k]
  let p = $pauses[$k]
  let st = $steps[$k]
  let tend = r + p
  let tstop = tend + 6e-6
  alterparam ramp = $&r
  alterparam pause = $&p
  reset
  tran $&st $&tstop 0 $&st

* Design current of this corner, from the reference bias
  let ides = v(xbref.nr)[0]/19.4e3

* Last entry into the +/-5 % band, from the last sample outside it
* A meas that finds no crossing would void the run, so the time is
* taken from the samples instead.
  let ib = v(xbias.nr)/19.4e3
  let outside = abs(ib/ides - 1) gt 0.05
  let tlast = vecmax(time*outside)
  let ibend = ib[length(ib) - 1]*1e6
  let t_case = 1e6
  if outside[length(outside) - 1] < 0.5
    let t_case = (tlast - tend)*1e6
    if t_case < 0
      let t_case = 0
    end
  end
  echo "case $k: ramp $&r pause $&p final $&ibend uA, start $&t_case us"
  let t_worst = $worst
  if t_case > t_worst
    set worst = "$&t_case"
  end
end

echo "t_start_us = $worst"
echo "ibias_ua = $&ibend"
rusage time
.endc
.end
