# ---------------------------------------------------------------------------
# synth_gain_reg.tcl    Yosys synthesis of gain_reg to sky130_fd_sc_hd
# ---------------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir $::env(OUT_DIR)

# Read and elaborate
read_liberty -lib $liberty
read_slang rtl/gain_reg.sv
hierarchy -check -top gain_reg
synth -top gain_reg -flatten

# Map to the library
dfflibmap -liberty $liberty
# The low-power isolation cells are kept out because they are no logic gates.
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Check and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out_dir/gain_reg.v
