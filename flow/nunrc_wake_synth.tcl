# ------------------------------------------------------------------------------
# nunrc_wake_synth.tcl  Yosys synthesis of the wake sequencer
# ------------------------------------------------------------------------------
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/rtl
if {[info exists ::env(WAKE_SYNTH_DIR)]} {
    set out_dir $::env(WAKE_SYNTH_DIR)
}

# read
read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS rtl/nunrc_wake.sv

# generic synthesis
synth -top nunrc_wake -flatten

# map onto sky130_fd_sc_hd
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
opt_clean -purge

# Constants are driven from a conb tie cell rather than a rail so that the
# transistor netlist keeps every gate input on a cell output.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# reports and netlists
tee -o $out_dir/nunrc_wake_stat.txt stat -liberty $liberty
write_verilog -noattr $out_dir/nunrc_wake_synth.v
write_json $out_dir/nunrc_wake_synth.json
