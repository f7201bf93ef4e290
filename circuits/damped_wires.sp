* ------------------------------------------------------------------
* damped_wires.sp   wire estimates of the damped integrator
* ------------------------------------------------------------------
* For schematic benches only: the drawn cell's netlist holds devices
* alone, and its extraction carries the drawn wiring. The schematic
* benches hang this cell on the damped integrator's own nets.
.subckt damped_wires sn out x ab ae p2d p2db vss

cwsn   sn   vss 10f
cwout  out  vss 40f   $ with OTA2's own output wire
cwx    x    vss 4f
cwab   ab   vss 3f
cwae   ae   vss 3f
cwp2d  p2d  vss 2f
cwp2db p2db vss 2f

.ends damped_wires
