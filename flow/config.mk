# phase_logic through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2): flow/run.sh passes this file as
# DESIGN_CONFIG, with LOGIC_NETLIST (the project's gate netlist, build/rtl/phase_logic.v from `make logic`) and
# FLOW_SRC (this folder) in the environment. WORK_HOME is the run's folder, outside the repository.
export DESIGN_NAME     = phase_logic
export DESIGN_NICKNAME = phase_logic
export PLATFORM        = ihp-sg13g2

# The netlist is the project's own synthesis (tools/synth_logic.sh, the same Yosys run that the SPICE netlist comes
# from), so the layout holds exactly the cells that every transistor bench simulates; the flow skips its own Yosys.
export SYNTH_NETLIST_FILES = $(LOGIC_NETLIST)
export VERILOG_FILES       = $(LOGIC_NETLIST)
export SDC_FILE            = $(FLOW_SRC)/constraint.sdc

# The slow and fast Liberty corners both repaired (signoff help closing), with some hold margin.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan (toolnotes, ihp-sg13g2): the power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# Every cell of the netlist is kept (flow/keep.tcl, before floorplan's repairs); the switch outputs drive the TG
# gates straight, as in the SPICE netlist, so no port buffers.
export PRE_FLOORPLAN_TCL = $(FLOW_SRC)/keep.tcl
export DONT_BUFFER_PORTS = 1

# Fill cells without decap (toolnotes); tracks on the cells' grid and a 0.3 layer adjustment (signoff help closing).
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# No clock: nothing for the tree builder to repair.
export SKIP_CTS_REPAIR_TIMING = 1

# At most 2 threads (the project's benches share the machine).
export NUM_CORES = 2
