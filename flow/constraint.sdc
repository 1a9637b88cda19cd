# phase_logic's timing constraints (architecture.md, phase_logic): the logic is combinational, so its timing is
# delays from the phase pins (trk, trk_e, hld) to the switch pins (s_*), with no clock. Read by the OpenROAD flow
# (flow/run.sh) and by the logic bench's SDF writer (benches/logic_tb.sh), so both see the same loads.
#
# Every phase-to-switch delay <= 5 ns (the track and hold phases start and end within 5 ns of their clock edge).
# trk_e falling -> s_bp falling / s_bp_b rising is the sampling edge: it is the shortest path (one gate after
# trk_e's inverter for s_bp, one gate for s_bp_b) and is held to 1 ns, a tenth of the 10 ns by which trk_e leads
# trk, so the sampling instant follows trk_e closely at every corner and s_bp opens well before s_in. trk_e's
# rising edge (s_bp closing at the start of the track) is held to the common 5 ns.
# The feedback inputs (s_*_fb) close loops at the top level; their paths set the non-overlap, which is a
# minimum, not a maximum: the handover's feedback paths (through the delay cells) must take >= 1 ns, checked as
# a min-delay (hold-type) check. The >= 1 ns gap at the TG gates is the transistor-level row phase_gap; this is
# the logic's own share of it at the Liberty corners.
# 5% derate on every cell and net delay (specification: no negative slack at slow and fast with a 5% derate).

set phases   [get_ports {trk trk_e hld}]
set switches [get_ports {s_bp s_bp_b s_in s_in_b s_fl s_fl_b s_rst s_rst_b}]

set_max_delay 5.0 -from $phases -to $switches
set_max_delay 1.0 -fall_from [get_ports trk_e] -to [get_ports {s_bp s_bp_b}]

# handover feedback: s_in's gates -> s_fl's gates, s_fl's gates -> s_in's and s_bp's gates. Since issue 12 both run
# through the one delay chain of the hold permit (rtl/phase_logic.sv), and s_bp closes after s_in's gates: the
# block has no path from s_fl's gates to s_bp's (its wait runs through s_in and the top level's tie), so the s_bp
# ports of the second line find no path and the first ones carry the check.
set_min_delay 1.0 -from [get_ports {s_in_fb s_in_b_fb}] -to [get_ports {s_fl s_fl_b}]
set_min_delay 1.0 -from [get_ports {s_fl_fb s_fl_b_fb}] -to [get_ports {s_in s_in_b s_rst s_rst_b s_bp s_bp_b}]

# Inputs arrive through the kit's clock buffer (sg13g2_buf_2 in the benches): 0.2 ns edges at the pins (estimate).
set_input_transition 0.2 [all_inputs]

# Loads (pF): each switch net carries the sampler's TG gates (gate area from build/xschem/sampler.spice x about
# 15 fF/um2 for sg13_lv, an estimate) plus the top level's 10 fF gate wire per net (spice/railtrim.spice).
# s_rst / s_rst_b are the same nets as s_in / s_in_b in the logic, so s_in's and s_in_b's loads hold the reset
# switch's gate and wire too; the s_rst ports then see no extra load of their own.
#   s_in   2 x 2.4x0.4 + 1.0x0.4 um2 (reset) = 2.32 um2 -> 35 fF, + 20 fF wires
#   s_in_b 2 x 8.4x0.3 + 3.2x0.3 um2 (reset) = 6.0 um2  -> 90 fF, + 20 fF wires
#   s_bp   2 x 2.0x0.4 = 1.6 um2  -> 24 fF, + 10 fF;   s_bp_b 2 x 4.0x0.3 = 2.4 um2 -> 36 fF, + 10 fF
#   s_fl   2 x 1.0x0.4 = 0.8 um2  -> 12 fF, + 10 fF;   s_fl_b 2 x 3.2x0.3 = 1.9 um2 -> 29 fF, + 10 fF
set_load 0.055 [get_ports s_in]
set_load 0.110 [get_ports s_in_b]
set_load 0.034 [get_ports s_bp]
set_load 0.046 [get_ports s_bp_b]
set_load 0.022 [get_ports s_fl]
set_load 0.039 [get_ports s_fl_b]

# The kit Liberty's fanout limit (toolnotes: fanout 8)
set_max_fanout 8 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
