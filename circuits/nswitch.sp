* ------------------------------------------------------------------
* nswitch.sp   NMOS switch for nodes near agnd
* ------------------------------------------------------------------
.subckt nswitch a b on vss w=1u l=0.13u

* Both ends stay within a few mV of agnd, where the NMOS alone has 0.28 V
* of overdrive at slow_cold and 1.14 V. With no PMOS half there is no
* complement clock whose skew moves the charge that it releases.
xn a on b vss sg13_lv_nmos w={w} l={l} ng=1

.ends nswitch
