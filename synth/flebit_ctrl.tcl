# ==============================================================================
# flebit_ctrl.tcl  Controller synthesis on sg13g2_stdcell
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl
file mkdir $out

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang rtl/flebit_ctrl.sv --top flebit_ctrl
hierarchy -check -top flebit_ctrl

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------

synth -top flebit_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert -noinit

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

tee -o $out/flebit_ctrl.stat.txt stat -liberty $liberty
write_json $out/flebit_ctrl.json
write_verilog -noattr $out/flebit_ctrl.v
