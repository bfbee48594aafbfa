# Gated libraries: a cell's virtual rails reach the true supplies through a
# switch's extracted netlist, with the island's rail capacitance behind
# them. The set-up is read from the switch's signoff configuration, so that
# the characteriser's decks and signoff's re-simulation use the same lines.

namespace eval char {
    # the gated set-up of this run, or an empty dict for ideal rails
    variable gated {}

    # AC frequency of the rail capacitance, near the bandwidth of a stage's edge
    variable rail_hz 1e9
    variable rail_tolerance 0.01

    # A switch's devices make a gated deck 25 times as slow as an ideal one
    # (LLCR, 53 devices), so it runs with KLU, which gave the same delays to
    # ten digits in 60% of the time, and with half the ideal decks' time
    # points, which moved no delay or transition by more than 0.31 ps at
    # seven points across the LLCR inverter's grid at tt.
    variable gated_steps 2000

    # Active-mode levels of the island's inputs. Outputs and the latch
    # float, and the latch starts from Q low.
    variable island_levels {
        CI 0 EN 1 GA 0 GB 0 DROWSY 0 SLEEPB 0 VG 1 VDD 1 VSS 0
    }
}

# A configuration's tables in order, each a header ("" before the first,
# "[library]", "[[corner]]") and the text up to the next header
proc char::toml_tables {text} {
    set tables {}
    set header ""
    set body {}
    set quoted 0
    foreach line [split $text \n] {
        if {!$quoted && [regexp {^\s*(\[\[?[A-Za-z_.]+\]\]?)\s*(#.*)?$} $line -> next]} {
            lappend tables $header [join $body \n]
            set header $next
            set body {}
            continue
        }
        lappend body $line
        if {[regexp -all {"""} $line] % 2 == 1} {
            set quoted [expr {!$quoted}]
        }
    }
    lappend tables $header [join $body \n]
    return $tables
}

# The table of a configuration with this header, "" if it has none
proc char::toml_table {tables header where} {
    set found {}
    foreach {name body} $tables {
        if {$name eq $header} {
            lappend found $body
        }
    }
    if {[llength $found] > 1} {
        error "$where: [llength $found] tables $header where one is allowed"
    }
    return [lindex $found 0]
}

# The gated set-up of a signoff configuration: the switch netlist that
# spice.include names, the library's fixture lines, the ports that bias
# leaves open, and each corner's rail capacitances from its params.
# Returns a dict: config, switch, include, fixture, open, rails, params.
proc char::gated_setup {config} {
    set text [read_text $config]
    set where "$config"
    set tables [toml_tables $text]

    set spice [toml_table $tables {[spice]} $where]
    if {![regexp {(?:^|\n)include\s*=\s*\[\s*"([^"]+)"\s*\]} $spice -> include]} {
        error "$where: no \[spice\] include of the switch's netlist"
    }
    if {![regexp {/(icdr_[a-z]+_sw_[0-9]+)\.spice$} $include -> switch]} {
        error "$where: spice.include '$include' is no extracted switch netlist"
    }

    set library [toml_table $tables {[library]} $where]
    if {![regexp -indices {(?:^|\n)fixture[ \t]*=[ \t]*"""\n} $library opening]} {
        error "$where: no fixture in \"\"\" quotes"
    }
    set from [expr {[lindex $opening 1] + 1}]
    set to [string first {"""} $library $from]
    if {$to < 0} {
        error "$where: the fixture's quotes are not closed"
    }
    set fixture [string trim [string range $library $from [expr {$to - 1}]]]
    if {![regexp -line "^X\\S*\\s.*\\m$switch\$" $fixture]} {
        error "$where: the fixture places no $switch"
    }
    if {![regexp {(?:^|\n)bias\s*=\s*\{([^\}]*)\}} $library -> bias]} {
        error "$where: no bias line"
    }
    set open {}
    foreach {- port value} [regexp -all -inline {([A-Z]+)\s*=\s*"([^"]*)"} $bias] {
        if {$value ne "open"} {
            error "$where: bias gives $port '$value'; a gated cell's rail is open or driven by signoff"
        }
        if {$port ni {VPWR VGND}} {
            error "$where: bias leaves $port open, which is no rail of a gated cell"
        }
        lappend open $port
    }
    if {[llength $open] == 0} {
        error "$where: bias leaves no rail to the fixture"
    }

    # every parameter that the fixture names, at every corner
    set rails [lsort -unique [regexp -all -inline {c_vv[a-z]+} $fixture]]
    set params {}
    foreach {header block} $tables {
        if {$header ne {[[corner]]}} {
            continue
        }
        if {![regexp {(?:^|\n)name\s*=\s*"([^"]+)"} $block -> corner]} {
            error "$where: a corner with no name"
        }
        if {![regexp {(?:^|\n)params\s*=\s*\{([^\}]*)\}} $block -> list]} {
            error "$where: corner $corner has no params"
        }
        set values {}
        foreach {- name value} [regexp -all -inline {([a-z_]+)\s*=\s*([^,\s]+)} $list] {
            if {![is_number $value] || $value <= 0} {
                error "$where: corner $corner gives $name = '$value', not a capacitance"
            }
            dict set values $name $value
        }
        foreach rail $rails {
            if {![dict exists $values $rail]} {
                error "$where: corner $corner gives no $rail"
            }
        }
        dict set params $corner $values
    }
    if {[dict size $params] == 0} {
        error "$where: no corner"
    }
    variable gated_steps
    return [dict create config $config switch $switch include $include fixture $fixture \
        open $open rails $rails params $params steps $gated_steps]
}

# Lines of a gated deck after the cell's sources: the switch netlist, the
# corner's rail capacitances and the fixture
proc char::gated_lines {corner_name} {
    variable gated
    if {![dict exists $gated params $corner_name]} {
        error "[dict get $gated config] has no corner $corner_name"
    }
    set lines [list ".include \"[file normalize [dict get $gated include]]\""]
    dict for {name value} [dict get $gated params $corner_name] {
        lappend lines ".param $name=$value"
    }
    return [concat $lines [split [dict get $gated fixture] \n]]
}

proc char::is_open {port} {
    variable gated
    return [expr {[dict size $gated] > 0 && $port in [dict get $gated open]}]
}

# The island of a switch, whose extraction gives the rail capacitance
proc char::island_of {switch} {
    if {![regexp {^icdr_([a-z]+)_sw_[0-9]+$} $switch -> kind]} {
        error "$switch is no switch of the library"
    }
    return icdr_isl_$kind
}

# The rail capacitance deck: the extracted island at its active operating
# point and its switch alone, each driven by an AC current on every
# virtual rail in turn. What the island has beyond its switch is the rail
# capacitance that a gated cell sees.
proc char::rail_deck {corner_name corner netlists} {
    variable gated
    variable rail_hz
    variable island_levels
    set switch [dict get $gated switch]
    set island [island_of $switch]
    set island_netlist [file normalize [file join $netlists $island.spice]]
    set switch_netlist [file normalize [file join $netlists $switch.spice]]
    set island_ports [ports $island_netlist $island]
    set switch_ports [ports $switch_netlist $switch]
    set vdd [dict get $corner vdd]
    set rails {}
    foreach port $island_ports {
        if {[string match VV* $port]} {
            lappend rails $port
        }
    }
    foreach rail $rails {
        if {$rail ni $switch_ports} {
            error "$island has rail $rail, which $switch has not"
        }
    }

    set lines [list "* rail capacitance of $island at $corner_name" \
        "* written by char/char.tcl; the run folder is scratch" \
        ".lib \"[models]\" [dict get $corner process]" \
        ".include \"$island_netlist\"" \
        ".include \"$switch_netlist\"" \
        ".temp [dict get $corner temp]" \
        ".option gmin=1e-15" ""]
    dict for {port level} $island_levels {
        if {$port in $island_ports || $port in $switch_ports} {
            lappend lines "V$port $port 0 [expr {$level ? $vdd : 0}]"
        }
    }
    set island_nodes {}
    foreach port $island_ports {
        lappend island_nodes [expr {$port in $rails ? "I_$port" : $port}]
    }
    set switch_nodes {}
    foreach port $switch_ports {
        switch -glob -- $port {
            VPB { lappend switch_nodes VDD }
            VNB { lappend switch_nodes VSS }
            VV* { lappend switch_nodes S_$port }
            default {
                if {![dict exists $island_levels $port]} {
                    error "$switch: port $port has no active level"
                }
                lappend switch_nodes $port
            }
        }
    }
    lappend lines "XISLAND [join $island_nodes] $island" "XSWITCH [join $switch_nodes] $switch"
    foreach rail $rails {
        lappend lines "II_$rail I_$rail 0 dc 0 ac 0" "IS_$rail S_$rail 0 dc 0 ac 0"
    }
    if {"Q" in $island_ports} {
        lappend lines ".nodeset v(Q)=0 v(QB)=$vdd"
    }
    lappend lines "" ".control" "set numdgt=10"
    set names {}
    foreach rail $rails {
        set low [string tolower $rail]
        foreach other $rails {
            set level [expr {$other eq $rail ? 1 : 0}]
            set other_low [string tolower $other]
            lappend lines "alter ii_$other_low acmag = $level" "alter is_$other_low acmag = $level"
        }
        lappend lines "ac lin 1 $rail_hz $rail_hz" \
            "let island_$low = -imag(1/v(i_$low))/(2*pi*$rail_hz)" \
            "let switch_$low = -imag(1/v(s_$low))/(2*pi*$rail_hz)" \
            "print island_$low switch_$low" "destroy all"
        lappend names island_$low switch_$low
    }
    lappend lines "" "echo icdr_deck_done" ".endc" ".end"
    return [dict create text [join $lines \n]\n rails $rails names $names island $island]
}

# Rail capacitances in F from the rail deck's values, each checked against
# the configuration's. Returns param name -> value.
proc char::rail_capacitances {corner_name deck values} {
    variable gated
    variable rail_tolerance
    set config [dict get $gated config]
    set result {}
    foreach rail [dict get $deck rails] {
        set low [string tolower $rail]
        set island [dict get $values island_$low]
        set switch [dict get $values switch_$low]
        set capacitance [expr {$island - $switch}]
        if {$switch <= 0 || $capacitance <= 0} {
            error "$rail at $corner_name: the island reads [format %.4g $island] F and its switch\
                [format %.4g $switch] F, so no rail capacitance"
        }
        set name c_$low
        if {![dict exists $gated params $corner_name $name]} {
            error "$config gives no $name at $corner_name; the island's extraction gives\
                [format %.3g $capacitance]"
        }
        set given [dict get $gated params $corner_name $name]
        if {abs($given - $capacitance) > $rail_tolerance * $capacitance} {
            error "$config gives $name = $given at $corner_name; the island's extraction gives\
                [format %.3g $capacitance] (set it in the configuration)"
        }
        dict set result $name $given
    }
    foreach name [dict get $gated rails] {
        if {![dict exists $result $name]} {
            error "$config fixes $name, which [dict get $deck island] has no rail for"
        }
    }
    return $result
}
