# Before floorplan's repairs: every cell of the gate netlist is the design (rtl/phase_logic.sv keeps each one:
# the delay cells set the non-overlap, true and complement each come from one gate), so no repair may remove,
# resize or swap them. The flow may still add port buffers and hold buffers beside them.
set_dont_touch [get_cells *]
puts "keep.tcl: dont_touch on [llength [get_cells *]] cells"
