#!/usr/bin/env tclsh
# Chain bench of one island at one corner. ngspice runs the 16-stage chain
# from CI to CO on signoff's RC netlist of the island in active mode, both
# edges, once through the switch and once with the virtual rails held at
# the true ones. OpenSTA times the same path from a structural Verilog of
# the chain with the stage loads of the island's extraction, once with the
# switch's gated Liberty and once with the ideal-rail Liberty. The figures
# are printed as "name = value" lines; a failed run or an unread value
# exits non-zero.

package require Tcl 8.6
package require cmdline

set chain_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {results pool} {
    source [file join $chain_root char $part.tcl]
}

namespace eval chain {
    # island -> its gated library, and its virtual rails with their levels
    variable islands {
        icdr_isl_llcr {library icdrowse_llcr rails {VVDD 1 VVSS 0}}
        icdr_isl_cr {library icdrowse_cr rails {VVSS 0}}
        icdr_isl_foot {library icdrowse_foot rails {VVSS 0}}
    }
    variable stages 16

    # Active-mode levels of the island's inputs, in VDD
    variable levels {
        EN 1 GA 0 GB 0 DROWSY 0 SLEEPB 0 VG 1 VDD 1 VSS 0
    }

    # CI's slew in ns between 20% and 80%, the libraries' thresholds, so
    # its straight ramp takes slew / 0.6 from rail to rail (83.3 ps, the
    # walk's edge). The chain took 1.32 ns at ss, and each edge starts 3 ns
    # after the one before, with CO checked at its rail: against 5 ns, the
    # figures came out the same to every printed digit at 23% less CPU.
    variable slew 0.05
    variable timing {start 1e-9 gap 3e-9 tail 3e-9}

    # Step cap. On the LLCR island at tt, against 0.5 ps, a cap of 5 ps
    # moved the chain's delays by 1.75 ps (0.2%) and the switch's cost by
    # 0.077 ps (0.5%) at a fifth of the CPU; 2 ps moved them by 0.29 and
    # 0.01 ps at a third, and 10 ps by 6.3 and 0.35 ps.
    variable step 5e-12
}

proc chain::say {text} {
    puts $text
    flush stdout
}

interp alias {} chain::read_text {} char::read_text
interp alias {} chain::write_text {} char::write_text

proc chain::num {value} {
    return [format %.9g $value]
}

# Ports of subcircuit NAME in netlist TEXT
proc chain::subckt_ports {text name where} {
    set joined [regsub -all {\n\+} $text " "]
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)$" $joined -> ports]} {
        error "$where has no .subckt $name"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Capacitance in F on each net of NETS, summed over its extracted pieces
# (a piece of net C1 is C1 or C1__*, in either case) and every capacitor
# that touches one. A capacitor between two of the nets counts on both.
proc chain::net_capacitances {text nets where} {
    set totals {}
    foreach net $nets {
        dict set totals [string tolower $net] 0.0
    }
    set found {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 4} {
            error "$where: capacitor line '[string trim $line]' is not NAME NODE NODE VALUE"
        }
        lassign $fields name a b value
        if {![char::is_number $value]} {
            error "$where: capacitor $name has the value '$value'"
        }
        set touched {}
        foreach node [list $a $b] {
            set net [string tolower [regsub {__.*$} $node ""]]
            if {[dict exists $totals $net] && $net ni $touched} {
                lappend touched $net
            }
        }
        foreach net $touched {
            dict set totals $net [expr {[dict get $totals $net] + $value}]
            dict set found $net 1
        }
    }
    foreach net [dict keys $totals] {
        if {![dict exists $found $net]} {
            error "$where: no capacitor on net $net"
        }
    }
    return $totals
}

# The chain's nets in order: CI, C1 to C15, CO
proc chain::nets {} {
    variable stages
    set nets CI
    for {set k 1} {$k < $stages} {incr k} {
        lappend nets C$k
    }
    lappend nets CO
    return $nets
}

# Wire load in pF of each stage's output net: the island's net less the
# pieces that the cells' own extractions hold already, stage k's Y and
# stage k+1's A, which the Liberty tables and pin capacitance carry
proc chain::wire_loads {island_text cell_text where cell_where} {
    set outputs [lrange [nets] 1 end]
    set island [net_capacitances $island_text $outputs $where]
    set cell [net_capacitances $cell_text {A Y} $cell_where]
    set loads {}
    foreach net $outputs {
        set own [expr {[dict get $cell y] + ($net eq "CO" ? 0.0 : [dict get $cell a])}]
        set wire [expr {[dict get $island [string tolower $net]] - $own}]
        if {$wire <= 0} {
            error "$where: net $net holds [format %.4g [dict get $island [string tolower $net]]] F,\
                no more than the cells' own [format %.4g $own] F"
        }
        dict set loads $net [expr {$wire * 1e12}]
    }
    return $loads
}

# Structural Verilog of the chain
proc chain::verilog {} {
    variable stages
    set nets [nets]
    set lines [list "// the 16-stage chain of an island, written by benches/chain.tcl" \
        "module icdr_chain (CI, EN, CO);" "  input CI, EN;" "  output CO;"]
    set wires [lrange $nets 1 end-1]
    lappend lines "  wire [join $wires {, }];"
    for {set k 0} {$k < $stages} {incr k} {
        lappend lines "  icdr_nand2_1 XC$k (.A([lindex $nets $k]), .B(EN), .Y([lindex $nets $k+1]));"
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# OpenSTA script that times CI to CO, rising and falling, from LIBRARY.
# OpenSTA 3.1.0 still merges the slew of an arc that a constant disables
# into its output's, which gave every rising stage B's slew and timed the
# chain 2% slow, so the B arcs are disabled as well.
proc chain::sta_script {library verilog loads} {
    variable slew
    set lines [list "read_liberty \"$library\"" "read_verilog \"$verilog\"" "link_design icdr_chain" \
        "set_input_transition [num $slew] \[get_ports CI\]" "set_case_analysis 1 \[get_ports EN\]" \
        "set_disable_timing -from B -to Y \[get_cells XC*\]"]
    dict for {net load} $loads {
        if {$net eq "CO"} {
            lappend lines "set_load [num $load] \[get_ports CO\]"
        } else {
            lappend lines "set_load [num $load] \[get_nets $net\]"
        }
    }
    foreach edge {rise fall} {
        lappend lines "puts \"chain edge $edge\"" \
            "report_checks -unconstrained -${edge}_from \[get_ports CI\] -to \[get_ports CO\] -digits 6"
    }
    return [join $lines \n]\n
}

# Arrival at CO of each edge of CI, in ns, from OpenSTA's report
proc chain::sta_arrivals {text where} {
    if {[regexp -line {^(Error|Warning).*$} $text line]} {
        error "$where: OpenSTA said '$line'"
    }
    set arrivals {}
    set edge ""
    foreach line [split $text \n] {
        if {[regexp {^chain edge (rise|fall)$} [string trim $line] -> edge]} {
            continue
        }
        if {[regexp {^\s*(\S+)\s+data arrival time\s*$} $line -> value]} {
            if {$edge eq ""} {
                error "$where: an arrival before any edge"
            }
            if {![char::is_number $value]} {
                error "$where: arrival '$value' is no number"
            }
            if {[dict exists $arrivals $edge]} {
                error "$where: two arrivals for the $edge edge"
            }
            dict set arrivals $edge $value
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $arrivals $edge]} {
            error "$where: no arrival for the $edge edge"
        }
    }
    return $arrivals
}

proc chain::run_sta {library folder loads name} {
    set verilog [file join $folder chain.v]
    write_text $verilog [verilog]
    set script [file join $folder $name.tcl]
    write_text $script [sta_script $library $verilog $loads]
    set log [file join $folder $name.log]
    if {[catch {exec sta -no_init -no_splash -exit $script >$log 2>@1} message]} {
        error "OpenSTA on $library failed: $message (see $log)"
    }
    return [sta_arrivals [read_text $log] $log]
}

# The deck of the chain on the island (KIND island) or with its virtual
# rails held at the true ones (KIND ideal)
proc chain::deck_text {kind island corner vdd header netlist ports} {
    variable islands
    variable levels
    variable slew
    variable timing
    variable step
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set rise [dict get $timing start]
    set fall [expr {$rise + [dict get $timing gap]}]
    set stop [expr {$fall + [dict get $timing tail]}]
    set lines [list "* chain of $island at $corner, [expr {$kind eq "island" ? "through the switch" : "on ideal rails"}]" \
        ".include \"$header\"" ".include \"$netlist\"" "" \
        "* KLU and Gear, as in the walk; every edge within the step cap" \
        ".option klu method=gear" ""]
    set nodes {}
    set ports [lmap port $ports {string toupper $port}]
    foreach port $ports {
        set node [string tolower $port]
        lappend nodes $node
        if {$port eq "CI"} {
            lappend lines "VCI ci 0 PWL(0 0 [num $rise] 0 [num [expr {$rise + $ramp}]] [num $vdd]\
                [num $fall] [num $vdd] [num [expr {$fall + $ramp}]] 0)"
        } elseif {[dict exists $levels $port]} {
            lappend lines "V$port $node 0 [num [expr {[dict get $levels $port] * $vdd}]]"
        }
    }
    if {$kind eq "ideal"} {
        dict for {rail level} [dict get $islands $island rails] {
            if {$rail ni $ports} {
                error "$netlist: $island has no port $rail"
            }
            lappend lines "VIDEAL_$rail [string tolower $rail] 0 [num [expr {$level * $vdd}]]"
        }
    }
    lappend lines "XISLAND [join $nodes] $island"
    if {"Q" in $ports} {
        lappend lines ".nodeset v(q)=0 v(qb)=[num $vdd]"
    }
    set middle [num [expr {$vdd / 2.0}]]
    lappend lines "" ".control" "set numdgt=10" \
        "tran [num $step] [num $stop] 0 [num $step]" \
        "meas tran rise_s trig v(ci) val=$middle rise=1 targ v(co) val=$middle rise=1" \
        "meas tran fall_s trig v(ci) val=$middle fall=1 targ v(co) val=$middle fall=1" \
        "meas tran co_start find v(co) at=[num $rise]" \
        "meas tran co_high find v(co) at=[num $fall]" \
        "meas tran co_end find v(co) at=[num $stop]" \
        "print rise_s fall_s co_start co_high co_end" \
        "echo icdr_deck_done" ".endc" ".end"
    return [join $lines \n]\n
}

# Delays in ns of a finished deck, each edge settled at its rail
proc chain::delays {values vdd where} {
    foreach {name want} [list co_start 0 co_high $vdd co_end 0] {
        if {abs([dict get $values $name] - $want) > 0.01 * $vdd} {
            error "$where: CO at [format %.4g [dict get $values $name]] V where it should rest at $want V"
        }
    }
    set delays {}
    foreach edge {rise fall} {
        set delay [expr {[dict get $values ${edge}_s] * 1e9}]
        if {$delay <= 0} {
            error "$where: the $edge delay reads [format %.4g $delay] ns"
        }
        dict set delays $edge $delay
    }
    return $delays
}

# The figures from the simulated and the timed delays, each a dict
# edge -> ns: the worst error over both edges of the gated and the ideal
# Liberty against the island, and of the switch's cost
proc chain::errors {island ideal gated_sta ideal_sta} {
    set figures {}
    foreach name {gated_error_pct ideal_error_pct ideal_rails_error_pct cost_error_pct} {
        dict set figures $name 0.0
    }
    foreach edge {rise fall} {
        set simulated [dict get $island $edge]
        set rails [dict get $ideal $edge]
        set gated [dict get $gated_sta $edge]
        set plain [dict get $ideal_sta $edge]
        set cost [expr {$simulated - $rails}]
        if {$cost <= 0} {
            error "the switch costs the $edge edge [format %.4g [expr {$cost * 1e3}]] ps, so no cost error\
                can be read"
        }
        dict set figures cost_${edge}_ps [expr {$cost * 1e3}]
        dict set figures sta_cost_${edge}_ps [expr {($gated - $plain) * 1e3}]
        foreach {name error} [list \
                gated_error_pct [expr {abs($gated - $simulated) / $simulated}] \
                ideal_error_pct [expr {abs($plain - $simulated) / $simulated}] \
                ideal_rails_error_pct [expr {abs($plain - $rails) / $rails}] \
                cost_error_pct [expr {abs(($gated - $plain) - $cost) / $cost}]] {
            dict set figures $name [expr {max([dict get $figures $name], 100.0 * $error)}]
        }
    }
    return $figures
}

proc chain::next_deck {} {
    variable queue
    if {[llength $queue] == 0} {
        return ""
    }
    set item [lindex $queue 0]
    set queue [lrange $queue 1 end]
    return $item
}

proc chain::deck_ended {kind folder problem seconds} {
    variable results
    if {$problem ne ""} {
        error "the $kind deck: $problem"
    }
    set log [file join $folder run.log]
    dict set results $kind [char::parse_log [read_text $log] {rise_s fall_s co_start co_high co_end} \
        [list apply {{kind name} {return "the $kind deck's $name"}} $kind]]
    say "chain: $kind deck done in [format %.1f $seconds] s"
}

proc chain::main {arguments} {
    variable islands
    variable queue
    variable results
    variable slew
    variable stages
    global env chain_root

    set island [lindex $arguments 0]
    if {![dict exists $islands $island]} {
        error "usage: tclsh benches/chain.tcl ISLAND ?options?, with ISLAND one of [dict keys $islands]"
    }
    set options {
        {cell.arg "" "the cell's extracted netlist (default build/extracted/icdr_nand2_1.spice)"}
        {lib.arg "" "folder of the Liberty files (default the project's lib)"}
    }
    set rest [lrange $arguments 1 end]
    array set option [::cmdline::getoptions rest $options "tclsh benches/chain.tcl ISLAND ?options?"]
    if {[llength $rest]} {
        error "unexpected arguments: $rest"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; run under signoff"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![char::is_number $vdd]} {
        error "SIGNOFF_VDD is '$vdd', not a number"
    }
    set corner $env(SIGNOFF_CORNER)
    set folder [file normalize $env(SIGNOFF_DIR)]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    read_text $header
    set cell_netlist [expr {$option(cell) ne "" ? $option(cell)
        : [file join $chain_root build extracted icdr_nand2_1.spice]}]

    set library [dict get $islands $island library]
    set libraries [expr {$option(lib) ne "" ? $option(lib) : [file join $chain_root lib]}]
    set gated_lib [file normalize [file join $libraries ${library}__$corner.lib]]
    set ideal_lib [file normalize [file join $libraries icdrowse__$corner.lib]]
    foreach path [list $gated_lib $ideal_lib] {
        read_text $path
    }

    # stage loads from the extractions
    set text [read_text $netlist]
    set ports [subckt_ports $text $island $netlist]
    set ports [lmap port $ports {string toupper $port}]
    foreach port [concat CI EN CO [dict keys [dict get $islands $island rails]]] {
        if {$port ni $ports} {
            error "$netlist: $island has no port $port"
        }
    }
    set loads [wire_loads $text [read_text $cell_netlist] $netlist $cell_netlist]
    set shown {}
    dict for {net load} $loads {
        lappend shown "$net [format %.3f [expr {$load * 1e3}]]"
    }
    say "chain: wire loads in fF: [join $shown {, }]"

    # simulations
    set queue {}
    foreach kind {island ideal} {
        set run [file join $folder chain_$kind]
        file mkdir $run
        write_text [file join $run deck.sp] [deck_text $kind $island $corner $vdd $header $netlist $ports]
        write_text [file join $run .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        lappend queue [list $kind $run]
    }
    set results {}
    ::pool::run 2 chain::next_deck chain::deck_ended
    set simulated [delays [dict get $results island] $vdd "the island deck"]
    set rails [delays [dict get $results ideal] $vdd "the ideal deck"]

    # OpenSTA
    set gated_sta [run_sta $gated_lib $folder $loads sta_gated]
    set ideal_sta [run_sta $ideal_lib $folder $loads sta_ideal]

    set figures [dict create input_slew_ns $slew stages $stages]
    foreach edge {rise fall} {
        dict set figures chain_${edge}_ns [dict get $simulated $edge]
        dict set figures ideal_rails_${edge}_ns [dict get $rails $edge]
        dict set figures sta_gated_${edge}_ns [dict get $gated_sta $edge]
        dict set figures sta_ideal_${edge}_ns [dict get $ideal_sta $edge]
    }
    set figures [dict merge $figures [errors $simulated $rails $gated_sta $ideal_sta]]
    foreach name {gated_error_pct ideal_error_pct cost_error_pct} {
        puts "$name = [format %.4f [dict get $figures $name]]"
    }
    dict for {name value} $figures {
        if {$name ni {gated_error_pct ideal_error_pct cost_error_pct}} {
            puts "$name = [format %.6g $value]"
        }
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {chain::main $argv} message]} {
        puts stderr "chain: $message"
        exit 1
    }
}
