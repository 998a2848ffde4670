# Sequencer netlist for the gate-level benches

set liberty $::env(LIBERTY)
set out $::env(OUT)

# Read the cells and the RTL
yosys read_liberty -lib $liberty
yosys read_slang {*}$::env(RTL)
yosys hierarchy -check -top sequencer

# Keep the RTL's flip-flops for the reset test, named as in the source
yosys proc
yosys write_json $out/sequencer_rtl.json

# Map to sky130_fd_sc_hd and keep the state encoding as written
yosys synth -top sequencer -flatten -nofsm
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys splitnets -ports
yosys opt_clean -purge
yosys check -assert
yosys tee -q -o $out/sequencer_gates.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/sequencer_gates.v
yosys write_json $out/sequencer_gates.json
