# The LLCR switch bench's figures at tt against second simulations and the Liberty

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char specify.tcl]

set cases [file join $root tests cases switch]
set work [file join $root build tests switchcheck]
set liberty [file join $root lib icdrowse__tt_025C_1v80.lib]
set vdd 1.8
file mkdir $work

# values and wall times of the decks run so far
set runs {}
set seconds {}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "no combined models at $models"
    }
    return $models
}

# The switch's netlist, extracted once for the whole file
proc netlist {} {
    global work
    set netlist [file join $work extracted icdr_llcr_sw_4.spice]
    if {![info exists ::extracted]} {
        file delete -force [file join $work extracted]
        exec signoff extract signoff/icdrowse.toml icdr_llcr_sw_4 \
            --out [file join $work extract] --to [file join $work extracted] 2>@1
        if {![file readable $netlist]} {
            error "signoff extract wrote no $netlist"
        }
        set ::extracted 1
    }
    return $netlist
}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Values of NAMES that the log prints as "name = value". A missing,
# repeated or non-numeric value is an error, and so is any Error line.
proc parse_log {text names where} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^Error\M} $line]} {
            error "$where: ngspice reported: [string trim $line]"
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$where: $name printed twice"
        }
        if {![is_number $value]} {
            error "$where: $name reads '$value', not a number"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$where: $name is missing"
        }
    }
    return $values
}

# Runs TEXT once as deck NAME, in build/tests/switchcheck/NAME, with one
# ngspice thread, and returns the values of NAMES
proc simulate {name text names} {
    global work runs seconds env root
    if {[dict exists $runs $name]} {
        return [dict get $runs $name]
    }
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder

    write_text [file join $folder deck.sp] $text
    file copy [file join $root benches switch_load.sp] $folder
    set init [read_text [file join [file dirname [models]] spinit]]
    write_text [file join $folder .spiceinit] "$init\nset num_threads=1\n"

    set log [file join $folder run.log]
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    set start [clock milliseconds]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.sp >& run.log} message]
    } finally {
        cd $here
    }
    dict set seconds $name [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        error "$name: ngspice failed ($message), see $log"
    }
    set values [parse_log [read_text $log] $names "$name deck, see $log"]
    dict set runs $name $values
    return $values
}

# A deck of tests/cases/switch with the models and netlists filled in
proc case_deck {name} {
    global cases root
    string map [list @MODELS@ [models] @SWITCH@ [netlist] \
        @NAND@ [file join $root cells icdr_nand2_1 icdr_nand2_1.cdl] \
        @INVERTER@ [file join $root cells icdr_inv_1 icdr_inv_1.cdl] \
        @LOAD@ [file join $root benches switch_load.sp]] \
        [read_text [file join $cases $name.sp]]
}

set bench_names {ron_vss_ohm ron_vdd_ohm ioff_vss_pa ioff_vdd_pa ioff_pa load_leak_pa off_ratio
    vcr_v vvdd_drop_mv}

# The bench's own deck at tt_025C_1v80, with the models, the extracted
# switch and the logic cells' schematics put in front
proc bench {name} {
    global root bench_names
    set header [list "* benches/switch_llcr.sp at tt_025C_1v80 on the extracted switch" \
        ".lib \"[models]\" tt" \
        ".temp 25" \
        ".include \"[netlist]\"" \
        ".include \"[file join $root cells icdr_nand2_1 icdr_nand2_1.cdl]\"" \
        ".include \"[file join $root cells icdr_inv_1 icdr_inv_1.cdl]\""]
    set text "[join $header \n]\n[read_text [file join $root benches switch_llcr.sp]]\n.param vdd=1.8\n"
    dict get [simulate bench $text $bench_names] $name
}

proc sweep {name} {
    dict get [simulate ron_sweep [case_deck ron_sweep] {ron_vss_slope ron_vdd_slope}] $name
}

proc transient {name} {
    dict get [simulate drowsy_transient [case_deck drowsy_transient] \
        {vvss_early vvss_late vvss_end vg_end}] $name
}

# Prints both figures; returns "agrees" within TOLERANCE (a fraction of the
# reference) or within ABSOLUTE, or how far off the check is
proc compare {what reference check unit tolerance {absolute 0} {names {bench second}}} {
    lassign $names reference_name check_name
    set off [expr {($check - $reference) / abs($reference)}]
    puts [format "%s: %s %.7g %s, %s %.7g %s, %+.3f%%" $what \
        $reference_name $reference $unit $check_name $check $unit [expr {100 * $off}]]
    if {abs($off) <= $tolerance || abs($check - $reference) <= $absolute} {
        return agrees
    }
    return [format "off by %+.2f%%, over %g%%" [expr {100 * $off}] [expr {100 * $tolerance}]]
}

# On-resistance

# The bench divides at 100 uA and the sweep takes the slope at zero. The
# channel's resistance changes by well under 1% over the 15 mV between.
test switchcheck-ron-1 {ron_vss_ohm against the slope of NST's sweep} -body {
    compare "NST on-resistance" [bench ron_vss_ohm] [sweep ron_vss_slope] Ohm 0.02
} -result agrees

test switchcheck-ron-2 {ron_vdd_ohm against the slope of PST's sweep} -body {
    compare "PST on-resistance" [bench ron_vdd_ohm] [sweep ron_vdd_slope] Ohm 0.02
} -result agrees

test switchcheck-ron-3 {twice the figure, or the other rail's, misses the slope} -body {
    list [compare "twice ron_vss_ohm" [expr {2 * [bench ron_vss_ohm]}] [sweep ron_vss_slope] Ohm 0.02] \
        [compare "half ron_vdd_ohm" [expr {[bench ron_vdd_ohm] / 2}] [sweep ron_vdd_slope] Ohm 0.02] \
        [compare "ron_vdd_ohm against NST" [bench ron_vdd_ohm] [sweep ron_vss_slope] Ohm 0.02] \
        [compare "ron_vss_ohm against PST" [bench ron_vss_ohm] [sweep ron_vdd_slope] Ohm 0.02]
} -match glob -result {{off by *} {off by *} {off by *} {off by *}}

# Drowsy equilibrium

test switchcheck-vcr-1 {the transient has settled, with VG on VVSS} -body {
    set settled [list [expr {abs([transient vvss_end] - [transient vvss_late]) < 0.5e-3}] \
        [expr {abs([transient vg_end] - [transient vvss_end]) < 0.5e-3}]]
    puts [format "drowsy transient: %.1f s of wall time; VVSS %.7g V at 24 us, %.7g V at 30 us, VG %.7g V" \
        [dict get $seconds drowsy_transient] [transient vvss_late] [transient vvss_end] [transient vg_end]]
    set settled
} -result {1 1}

test switchcheck-vcr-2 {vcr_v against VVSS settled in the transient} -body {
    compare "V_cr" [bench vcr_v] [transient vvss_end] V 0.02 5e-3
} -result agrees

test switchcheck-vcr-3 {VVSS 4 us into drowsy, not yet settled, misses vcr_v} -body {
    compare "V_cr against 4 us into drowsy" [bench vcr_v] [transient vvss_early] V 0.02 5e-3
} -match glob -result {off by *}

# Off currents

# Every device of the extracted switch as a dict of its name, model, the
# rails of its drain, gate, source and body, and its parameters
proc extracted_devices {} {
    set netlist [netlist]
    set devices {}
    foreach line [split [string map [list \n+ " "] [read_text $netlist]] \n] {
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6} {
            error "$netlist: device line '$line' is short"
        }
        set terminals [lrange $fields 1 4]
        set rails [lmap node $terminals {regsub {__.*$} $node {}}]
        set parameters {}
        foreach field [lrange $fields 6 end] {
            if {![regexp {^([a-z]+)=(\S+)$} $field -> key value] || ![is_number $value]} {
                error "$netlist: [lindex $fields 0] has parameter '$field'"
            }
            dict set parameters $key $value
        }
        lappend devices [dict create name [lindex $fields 0] model [lindex $fields 5] \
            rails $rails parameters $parameters]
    }
    return $devices
}

# Instance lines for the COUNT fingers of MODEL at WIDTH by LENGTH whose
# drain, gate, source and body are on RAILS of the switch, put onto the
# deck's NODES. Magic names drain and source either way round, so each
# side's diffusion goes with the rail it sits on.
proc fingers {label model width length count rails nodes} {
    lassign $rails drain gate source body
    set lines {}
    foreach device [extracted_devices] {
        set name [dict get $device name]
        set parameters [dict get $device parameters]
        if {[dict get $device model] ne $model} {
            continue
        }
        foreach key {w l ad pd as ps} {
            if {![dict exists $parameters $key]} {
                error "extracted $name has no $key"
            }
        }
        if {abs([dict get $parameters w] - $width) > 1e-6} {
            continue
        }
        if {abs([dict get $parameters l] - $length) > 1e-6} {
            error "extracted $name of $label is [dict get $parameters l] um long, not $length"
        }
        lassign [dict get $device rails] first on second under
        if {$first eq $drain && $second eq $source} {
            set sides {ad pd as ps}
        } elseif {$first eq $source && $second eq $drain} {
            set sides {as ps ad pd}
        } else {
            error "extracted $name of $label joins $first and $second, not $drain and $source"
        }
        if {$on ne $gate || $under ne $body} {
            error "extracted $name of $label has gate $on and body $under, not $gate and $body"
        }
        set geometry [lmap key {ad pd as ps} side $sides {
            format %s=%s $key [dict get $parameters $side]
        }]
        lappend lines "X$label[expr {[llength $lines] + 1}] [join $nodes] $model w=$width l=$length [join $geometry]"
    }
    if {[llength $lines] != $count} {
        error "the extracted switch has [llength $lines] fingers of $label, not $count"
    }
    join $lines \n
}

proc off_current {name} {
    global runs
    if {![dict exists $runs off_devices]} {
        set fill [list \
            @NST@ [fingers NST sky130_fd_pr__nfet_01v8 0.65 0.15 14 {VVSS VG VSS VNB} {vvss 0 0 0}] \
            @PT@ [fingers PT sky130_fd_pr__nfet_01v8 0.5 0.15 1 {VVSS DROWSY VG VNB} {vvss 0 0 0}] \
            @PST@ [fingers PST sky130_fd_pr__pfet_01v8_hvt 0.94 0.15 38 {VVDD SLEEPB VDD VPB} \
                {vvdd vdd vdd vdd}]]
        simulate off_devices [string map $fill [case_deck off_devices]] {off_vss_pa off_vdd_pa}
    }
    dict get $runs off_devices $name
}

# Both decks share models, bias and each finger's diffusion, and only the
# switch's wiring lies between them. The same sleep bias in other circuits
# moves these figures by up to 0.13%, and 0.5% still catches PT left out
# (3.6% of ioff_vss_pa) or the diffusion left at the kit's defaults (9% on
# NST, 0.7% on PST).
test switchcheck-off-1 {ioff_vss_pa against NST and PT alone} -body {
    compare "NST and PT off current" [bench ioff_vss_pa] [off_current off_vss_pa] pA 0.005
} -result agrees

test switchcheck-off-2 {ioff_vdd_pa against PST alone} -body {
    compare "PST off current" [bench ioff_vdd_pa] [off_current off_vdd_pa] pA 0.005
} -result agrees

test switchcheck-off-3 {twice, half, the other device's or a negated figure misses the devices} -body {
    list [compare "twice ioff_vss_pa" [expr {2 * [bench ioff_vss_pa]}] [off_current off_vss_pa] pA 0.005] \
        [compare "half ioff_vss_pa" [expr {[bench ioff_vss_pa] / 2}] [off_current off_vss_pa] pA 0.005] \
        [compare "twice ioff_vdd_pa" [expr {2 * [bench ioff_vdd_pa]}] [off_current off_vdd_pa] pA 0.005] \
        [compare "half ioff_vdd_pa" [expr {[bench ioff_vdd_pa] / 2}] [off_current off_vdd_pa] pA 0.005] \
        [compare "ioff_vdd_pa against NST and PT" [bench ioff_vdd_pa] [off_current off_vss_pa] pA 0.005] \
        [compare "ioff_vss_pa against PST" [bench ioff_vss_pa] [off_current off_vdd_pa] pA 0.005] \
        [compare "negated ioff_vss_pa" [expr {-[bench ioff_vss_pa]}] [off_current off_vss_pa] pA 0.005]
} -match glob -result {{off by *} {off by *} {off by *} {off by *} {off by *} {off by *} {off by *}}

# Leakage of the rated load

# icdr_nand2_1's leakage_power in state WHEN, in nW, from the committed Liberty
proc nand_leakage {when} {
    global liberty
    if {![info exists ::library]} {
        set ::library [specify::read_liberty $liberty]
    }
    set cell [specify::find_cell $::library icdr_nand2_1]
    set found {}
    foreach group [specify::children $cell leakage_power] {
        if {[specify::at_most_once $group when] eq $when} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "$liberty: icdr_nand2_1 has [llength $found] leakage_power groups when $when, not one"
    }
    set value [specify::attribute [lindex $found 0] value]
    if {[llength $value] != 1} {
        error "$liberty: icdr_nand2_1's leakage_power when $when has [llength $value] values, not one"
    }
    try {
        specify::number [lindex $value 0]
    } trap SPECIFY message {
        error "$liberty: icdr_nand2_1's leakage_power when $when: $message"
    }
}

# The rated load holds one icdr_nand2_1 in each input state, so it draws
# the four states' leakage_power over VDD, here in pA
proc liberty_load {} {
    set power 0.0
    foreach when {!A&!B !A&B A&!B A&B} {
        set power [expr {$power + [nand_leakage $when]}]
    }
    expr {$power / $::vdd * 1e3}
}

# The Liberty comes from the extracted icdr_nand2_1 and this bench runs the
# CDL, which gives no diffusion geometry. State A&B carries 99% of the sum,
# and its two off pfets leak through the channel, so the two netlists differ
# by 0.03%. 1% leaves room for that.
test switchcheck-load-1 {load_leak_pa against icdr_nand2_1's four leakage states in the Liberty} -body {
    compare "rated load leakage" [bench load_leak_pa] [liberty_load] pA 0.01 0 {bench Liberty}
} -result agrees

test switchcheck-load-2 {twice or half load_leak_pa misses the Liberty} -body {
    list [compare "twice load_leak_pa" [expr {2 * [bench load_leak_pa]}] [liberty_load] pA 0.01 0 {bench Liberty}] \
        [compare "half load_leak_pa" [expr {[bench load_leak_pa] / 2}] [liberty_load] pA 0.01 0 {bench Liberty}]
} -match glob -result {{off by *} {off by *}}

cleanupTests
