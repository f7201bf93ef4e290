# ------------------------------------------------------------------
# synth_clkctl.tcl   clkctl synthesis to sg13g2 standard cells
# ------------------------------------------------------------------
yosys -import

set pdk_root  $::env(PDK_ROOT)
set liberty   $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir   build/clkctl

file mkdir $out_dir

# cell views, then the design
read_liberty -lib $liberty
read_slang rtl/clkctl.sv --top clkctl
hierarchy -check -top clkctl

# generic synthesis
synth -top clkctl -flatten

# map to kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# The tie cells keep constants off the supply rails in the netlist.
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
opt_clean -purge

# report and write
check -assert
tee -o $out_dir/clkctl_cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out_dir/clkctl_synth.v
