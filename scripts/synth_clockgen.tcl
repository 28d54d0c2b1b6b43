# ---------------------------------------------------------------------------
# synth_clockgen.tcl   Clock generator synthesis to sky130_fd_sc_hd
# ---------------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/clockgen

file mkdir $out

# Kit cells as black boxes
read_liberty -lib $liberty

# Elaboration
read_slang rtl/clockgen.sv --top clockgen
hierarchy -check -top clockgen

# Generic synthesis
synth -top clockgen -flatten
opt_clean -purge

# Mapping
# The low-power isolation cells need a switched supply, so they are not used
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow*
setundef -zero
opt_clean -purge

# Results
tee -o $out/clockgen.stat stat -liberty $liberty
write_json $out/clockgen.json
write_verilog -noattr $out/clockgen.v
