#!/usr/bin/env tclsh
# Preamplifier common-mode sweep at the extreme corners, for either input pair device

namespace eval preamp_sweep {
    variable sweep_points 14
    # IBIAS, which the branch current leaves out
    variable bias 0.25u
}

# a finite decimal number, since Tcl's own test also takes nan and inf
proc preamp_sweep::number {value} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}

# The input pair is every device whose gate is inp or inn; returns {netlist count}
proc preamp_sweep::pair_variant {text model} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^(X\S+ \S+ (?:inp|inn) \S+ \S+ )sky130_fd_pr__pfet_01v8(?:_lvt)? (.*)$} $line -> head tail]} {
            set line "${head}sky130_fd_pr__$model $tail"
            incr count
        }
        lappend lines $line
    }
    return [list [join $lines \n] $count]
}

# rows of cm, tail Vsd, pair Vsd, branch current and gain from wrdata
proc preamp_sweep::read_sweep {file} {
    variable sweep_points
    if {![file exists $file]} {
        error "no sweep data in $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 5} {
            error "unreadable line '$line' in $file"
        }
        foreach value $line {
            if {![number $value]} {
                error "unreadable line '$line' in $file"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] != $sweep_points} {
        error "[llength $rows] points in $file, expected $sweep_points"
    }
    return $rows
}

# rows of cm, gain and bandwidth from the RESULT lines of an ac log
proc preamp_sweep::read_ac {log expected} {
    set rows {}
    foreach line [split $log \n] {
        if {![string match RESULT* $line]} continue
        if {![regexp {^RESULT (\S+) (\S+) (\S+)$} $line -> cm gain bandwidth]
                || ![number $cm] || ![number $gain] || ![number $bandwidth] || $bandwidth <= 0} {
            error "no bandwidth in '$line'"
        }
        lappend rows [list $cm $gain $bandwidth]
    }
    if {[llength $rows] != $expected} {
        error "[llength $rows] ac results, expected $expected"
    }
    return $rows
}

proc preamp_sweep::sweep_deck {title pdk process temp vdd netlist data} {
    variable bias
    return "$title
.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $process
.include $netlist
.temp $temp
vdd vdda 0 $vdd
ibias ibias 0 $bias
ven tail_en 0 $vdd
vcm cm 0 0
vdp inp cm dc 0.5m
vdn inn cm dc -0.5m
xdut inp inn outp outn tail_en ibias vdda 0 preamp
.control
set num_threads=1
dc vcm 0 0.65 0.05
let tail_vsd = v(vdda) - v(xdut.tail_top)
let pair_vsd = v(xdut.tail) - v(outp)
let branch = (-i(vdd) - $bias)/2*1e6
let vod = v(outp) - v(outn)
alter vdp dc = -0.5m
alter vdn dc = 0.5m
dc vcm 0 0.65 0.05
let gain = (dc1.vod - (v(outp) - v(outn)))/2m
set wr_singlescale
wrdata $data dc1.tail_vsd dc1.pair_vsd dc1.branch gain
.endc
.end"
}

proc preamp_sweep::ac_deck {title pdk process temp vdd netlist latch} {
    variable bias
    return "$title
.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $process
.include $netlist
.include $latch
.temp $temp
.param cm=0.2
vdd vdda 0 $vdd
ibias ibias 0 $bias
ven tail_en 0 $vdd
vinp inp 0 dc {cm} ac 0.5
vinn inn 0 dc {cm} ac -0.5
xdut inp inn outp outn tail_en ibias vdda 0 preamp
xlatch outp outn 0 latch_p latch_n vdda 0 strongarm
.control
set num_threads=1
foreach cm 0.20 0.02
  alterparam cm = \$cm
  reset
  ac dec 50 1k 1g
  let gain = abs(v(outp) - v(outn))
  let low = gain\[0\]
  let edge = low/sqrt(2)
  let bw = 0
  meas ac bw when gain=edge fall=1
  echo \"RESULT \$cm \$&low \$&bw\"
  destroy all
end
.endc
.end"
}

proc preamp_sweep::write {file text} {
    set handle [open $file w]
    puts $handle $text
    close $handle
}

proc preamp_sweep::main {} {
    global env
    set root [file normalize [file join [file dirname [info script]] ..]]
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set netlist [file join $root build netlist preamp.spice]
    set latch [file join $root build netlist strongarm.spice]
    set folder [file join $root build preamp_sweep]
    file mkdir $folder
    # ngspice leaves model check reports in its working folder
    cd $folder
    # slow and hot at low supply leaves the pair the least headroom over its loads (finding F1)
    set corners {ss_1v62_m40C ss -40 1.62 ss_1v62_85C ss 85 1.62 ff_1v98_85C ff 85 1.98}

    # pair variants
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set variants {}
    foreach model {pfet_01v8 pfet_01v8_lvt} {
        lassign [pair_variant $text $model] variant count
        if {$count != 4} {
            error "expected 4 input pair devices in $netlist, found $count"
        }
        set file [file join $folder preamp_$model.spice]
        write $file $variant
        lappend variants $model $file
    }

    # common-mode sweep
    puts [format "%-14s %-14s %6s %10s %10s %12s %6s" corner pair cm_V tail_vsd_V pair_vsd_V branch_uA gain]
    foreach {model file} $variants {
        foreach {corner process temp vdd} $corners {
            set deck [file join $folder $corner.$model.sp]
            set data [file join $folder $corner.$model.txt]
            file delete -force $data
            write $deck [sweep_deck "Preamplifier common-mode sweep, $model pair, $corner" $pdk $process $temp $vdd $file $data]
            if {[catch {exec ngspice -b $deck 2>@1}]} {
                error "ngspice failed on $deck"
            }
            foreach row [read_sweep $data] {
                puts [format "%-14s %-14s %6.2f %10.3f %10.3f %12.3f %6.2f" $corner $model {*}$row]
            }
        }
    }

    # gain and bandwidth of the built preamplifier, loaded by the latch in reset
    puts ""
    puts [format "%-14s %6s %6s %10s" corner cm_V gain bw_MHz]
    foreach {corner process temp vdd} [list tt_1v80_27C tt 27 1.8 {*}$corners] {
        set deck [file join $folder $corner.ac.sp]
        write $deck [ac_deck "Preamplifier gain and bandwidth, $corner" $pdk $process $temp $vdd $netlist $latch]
        if {[catch {exec ngspice -b $deck 2>@1} log]} {
            error "ngspice failed on $deck"
        }
        foreach row [read_ac $log 2] {
            lassign $row cm gain bandwidth
            puts [format "%-14s %6.2f %6.2f %10.1f" $corner $cm $gain [expr {$bandwidth / 1e6}]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {preamp_sweep::main} message]} {
        puts stderr "preamp_sweep: $message"
        exit 1
    }
}
