# Pin placement, read by the stock flow as IO_CONSTRAINTS
#
# The analog controls and the comparator inputs leave on the top edge, which faces the DAC
# and the comparator, and the host's register port and results sit on the bottom edge.
proc phacal_pins {patterns} {
    set names {}
    foreach term [[ord::get_db_block] getBTerms] {
        foreach pattern $patterns {
            if {[string match $pattern [$term getName]]} { lappend names [$term getName] }
        }
    }
    if {![llength $names]} { error "pins.tcl: no port matches $patterns" }
    return [lsort -dictionary $names]
}

set_io_pin_constraint -region top:* -pin_names [phacal_pins {
    clk cmp_p cmp_n sample preamp_en cmp_en dac_p* dac_n* inj_p inj_n
}]
set_io_pin_constraint -region bottom:* -pin_names [phacal_pins {
    rst_n cal_en single mu_shift* weight_* code_a* code_b* dout* valid
}]
