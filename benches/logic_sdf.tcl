# benches/logic_sdf.tcl: the phase logic's cell delays at one Liberty corner, as SDF for the logic bench.
# OpenSTA reads the project's gate netlist (build/rtl/phase_logic.v, the same cells as rtl/phase_logic.sv) and
# flow/constraint.sdc for the switch nets' loads and the inputs' edges, with no derate (the flow's slack rows carry
# the 5% derate; the bench wants the Liberty's own delays). Environment: LIB, NETLIST, SDC, SDF.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design phase_logic
read_sdc $::env(SDC)
unset_timing_derate
write_sdf -divider . -no_timestamp -no_version -digits 4 $::env(SDF)
puts "logic_sdf: wrote $::env(SDF)"
