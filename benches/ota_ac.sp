ota_ac: OTA open-loop gain, loop gain, crossover and phase margin
* ------------------------------------------------------------------
* ota_ac.sp   OTA open-loop gain and Tian-probe loop gain
* ------------------------------------------------------------------
.param speed = 1
.param vagnd = 0.35
.param acol = 0

* ------------------------------------------------------------------
* Supplies, analog ground and mode
* ------------------------------------------------------------------
vvdd   vdd    0      {vdd}
vref   ref    0      dc {vagnd} ac {acol}
ragnd  ref    agnd   100
vfull  fullsrc  0    {speed*vdd}
vfullb fullbsrc 0    {(1-speed)*vdd}
rfull  fullsrc  full   50
rfullb fullbsrc fullb  50

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
xbias  vbp    vbn    vdd  0    bias
xdut   agnd   inn    x    vbp  vbn  full fullb vdd 0 ota

* Feedback network (beta near 0.4) and load
xcf    y      inn    cap_cmim w=36.5u l=36.5u
xcin   inn    agnd   cap_cmim w=44.7u l=44.7u
xcl    y      0      cap_cmim w=73u l=73u

* Bench-only DC path that sets the operating point
* The input pair's gate leakage is about 30 pA at tt, which would put
* 30 V across a 1 TOhm resistor, so a 1 MH choke closes the DC loop
* instead. At 1 kHz it is 80 times the impedance of the feedback cap.
ldc    y      inn    1e6

* Tian probe: voltage source in the loop, current injected at the driver side
vprobe y      x      dc 0 ac {vac}
iprobe 0      x      dc 0 ac {iac}
.param vac = 1
.param iac = 0

* ------------------------------------------------------------------
* Open-loop copy
* ------------------------------------------------------------------
* A second OTA is closed at DC through a 1 GH choke and opened above
* 1 mHz by 1 F on its inverting input, so the AC source on agnd sees the
* open-loop gain at 1 Hz. vshift in the choke path sets its output at
* agnd + vshift while both inputs stay at agnd. It has its own supply
* so that idd_ua counts one OTA.
.param vshift = 0
vvddol vddol  0      {vdd}
xol    agnd   olinn  olout vbp  vbn  full fullb vddol 0 ota
lol    olinn  olfb   1e9
vshift olout  olfb   {vshift}
col    olinn  0      1
xcol   olout  0      cap_cmim w=73u l=73u

.option method=gear reltol=1e-4

.control
set num_threads=1
save all

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------
op
let idd_ua   = -i(vvdd)*1e6
let ibias_ua = v(xbias.nr)/19.4e3*1e6
let vout_dc  = v(x)
echo "idd_ua = $&idd_ua"
echo "ibias_ua = $&ibias_ua"
echo "vout_dc = $&vout_dc"

* ------------------------------------------------------------------
* Two injections
* ------------------------------------------------------------------
ac dec 40 100 1e9
let vx1 = v(x)
let vy1 = v(y)
let i1  = -i(vprobe)
alterparam vac = 0
alterparam iac = 1
reset
ac dec 40 100 1e9
let v2 = v(x)
let i2 = -i(vprobe)

* Controlled-source gain, driver impedance and load impedance
let again = (ac1.vx1*(i2 - 1) - v2*ac1.i1)/(v2*ac1.i1 - ac1.vy1*(i2 - 1))
let zdrv  = -(again*ac1.vy1 + ac1.vx1)/ac1.i1
let zload = ac1.vy1/ac1.i1
let loop  = again*zload/(zload + zdrv)
let loop_db  = db(loop)
let loop_deg = 180/pi*cph(loop)

meas ac loop_gain_1k_db find loop_db at=1e3
meas ac fcross_hz       when loop_db=0 fall=1
meas ac phase_x         find loop_deg when loop_db=0 fall=1

* Continuous phase can start a turn off near the choke resonance
let pm_deg = 180 + phase_x
while pm_deg > 180
  let pm_deg = pm_deg - 360
end
while pm_deg < -180
  let pm_deg = pm_deg + 360
end
let crossover_mhz = fcross_hz/1e6
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"

* ------------------------------------------------------------------
* Open-loop DC gain at agnd - 0.2 V, agnd and agnd + 0.2 V
* ------------------------------------------------------------------
* Each level prints gain_db, so every level is judged.
alterparam vac = 0
alterparam iac = 0
alterparam acol = 1
foreach level -0.2 0 0.2
  alterparam vshift = $level
  reset
  op
  let ol_out_v = v(olout)
  echo "ol_out_v = $&ol_out_v"
  ac lin 1 1 1
  let ol_gain = db(v(olout)/(v(agnd) - v(olinn)))
  let gain_db = real(ol_gain)
  echo "gain_db = $&gain_db"
end
rusage time
.endc
.end
