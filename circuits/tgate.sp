* ------------------------------------------------------------------
* tgate.sp   CMOS transmission-gate switch
* ------------------------------------------------------------------
.subckt tgate a b on onb vdd vss w=1u l=0.13u

* nmos carries the agnd +/- 0.2 V window at slow_cold
xn a on b vss sg13_lv_nmos w={w} l={l} ng=1

* pmos at 2w takes over above 0.55 V where the nmos fades, a wider one gains little below it
xp a onb b vdd sg13_lv_pmos w={2*w} l={l} ng=1

.ends
