# Phacal controller constraints
#
# Every delay counts from CLK at its port. The comparator clock gate and the DAC drivers see
# that same pin, so no reference pin on a register is wanted here.

set period 125.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

# once the tree is built (POST_CTS_TCL, sign-off) the clock is timed as routed
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# sign-off derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups. Every input and output not named here belongs to the host, so a port that
# the register interface gains is constrained as one of them.
proc phacal_ports {ports patterns keep} {
    set found {}
    foreach port $ports {
        set named 0
        foreach pattern $patterns {
            if {[string match $pattern [get_full_name $port]]} { set named 1 }
        }
        if {$named == $keep} { lappend found $port }
    }
    return $found
}
set analog_names {sample preamp_en cmp_en dac_p* dac_n* inj_p inj_n}
set comparator_inputs [get_ports {cmp_p cmp_n}]
set host_inputs [phacal_ports [all_inputs] {clk rst_n cmp_p cmp_n} 0]
set analog_outputs [phacal_ports [all_outputs] $analog_names 1]
set host_outputs [phacal_ports [all_outputs] $analog_names 0]

# The SR latch settles within 20 ns of the rising edge (15 ns decision time at 1 mV plus the
# clock gate and the latch), and is sampled on the falling edge. It holds its last decision
# until the next evaluation, and the StrongARM never moves it sooner than 1 ns after the edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y $comparator_inputs
set_input_delay -clock clk -max 20.0 $comparator_inputs
set_input_delay -clock clk -min 1.0 $comparator_inputs

# The register port comes from a host flop on the rising edge, given a fifth of the period.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $host_inputs
set_input_delay -clock clk -min 0.5 $host_inputs

# The reset is asserted at any time and only reaches the synchroniser's two flops, so it
# gets a bound in place of a clocked delay, and no hold check.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Each analog control drives one kit buffer on VDDD, a few fF with its wire. The DAC settles
# in the half cycle after the edge that switches it, so every control must be out within
# 5 ns of the edge that launches it. An output delay of half the period less 5 ns against
# both edges says exactly that. Nothing samples them, so the hold bound is zero.
set_load 0.01 $analog_outputs
set_output_delay -clock clk -max [expr {$period / 2 - 5.0}] $analog_outputs
set_output_delay -clock clk -clock_fall -max [expr {$period / 2 - 5.0}] -add_delay $analog_outputs
set_output_delay -clock clk -min 0.0 -add_delay $analog_outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $analog_outputs

# raw codes, DOUT and the weight read-back go to a host flop on the next rising edge
set_load 0.02 $host_outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs
