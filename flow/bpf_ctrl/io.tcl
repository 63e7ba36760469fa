# pins where the macro's wires meet the block (layout/bisphase_bandpass.tcl), so that a change of
# the logic cannot move them
place_pin -pin_name clk -layer Metal3 -location {119.64 50.82} -pin_size {0.72 0.2}
place_pin -pin_name rst_n_sync -layer Metal3 -location {119.64 67.62} -pin_size {0.72 0.2}
place_pin -pin_name rst_n -layer Metal3 -location {0.36 66.78} -pin_size {0.72 0.2}
place_pin -pin_name pd -layer Metal3 -location {0.36 65.94} -pin_size {0.72 0.2}
