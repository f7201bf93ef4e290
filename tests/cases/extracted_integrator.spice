* ------------------------------------------------------------------
* extracted_integrator.spice   small netlist for the loop break
* ------------------------------------------------------------------
.subckt integrator vin out sn xota_nz vss
X0 sn out cap_cmim l=5.77u w=5.77u
X1 out xota_out1 vss vss sg13_lv_nmos w=4u l=0.5u
X2 xota_l0 vss out vdd sg13_lv_pmos w=4u l=0.13u
X3 out xota_nz cap_cmim l=30.6u w=30.6u
X4 vin sn vss vss sg13_lv_nmos w=1u
+ l=0.5u
Cw0 out xota_out1 1e-15
Cw1 out sn 2e-15
.ends integrator
