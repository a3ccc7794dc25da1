rtl/phacal_controller.sv
rtl/phacal_sequencer.sv
rtl/phacal_lms.sv
rtl/phacal_clock_gate.sv
