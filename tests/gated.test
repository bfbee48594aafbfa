# Gated libraries, on small configurations and the made-up netlists in tests/cases/gated

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char char.tcl]

set cases tests/cases/gated
set work [file join build tests gated]
file delete -force $work
file mkdir $work

# {status result} of a script run in the caller's frame
proc outcome {script} {
    set status [catch {uplevel 1 $script} result]
    return [list $status $result]
}

proc write_config {name text} {
    set path [file join $::work $name.toml]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set tt [dict get $char::corners tt_025C_1v80]
set ss [dict get $char::corners ss_100C_1v60]
set inv_ports {A VGND VNB VPB VPWR Y}

# Set-up of the committed configurations

proc setup_fields {config} {
    set setup [char::gated_setup $config]
    lmap key {switch include open rails params steps} {dict get $setup $key}
}

test gated-setup-1 {LLCR opens VPWR and VGND and fixes both rail capacitances at each corner} -body {
    setup_fields signoff/icdrowse_llcr.toml
} -result {icdr_llcr_sw_4 build/extracted/icdr_llcr_sw_4.spice {VPWR VGND} {c_vvdd c_vvss} {tt_025C_1v80 {c_vvdd 87.9e-15 c_vvss 62.3e-15} ss_100C_1v60 {c_vvdd 91.1e-15 c_vvss 62.7e-15}} 2000}

test gated-setup-2 {CR opens VGND alone and fixes VVSS at each corner} -body {
    setup_fields signoff/icdrowse_cr.toml
} -result {icdr_cr_sw_4 build/extracted/icdr_cr_sw_4.spice VGND c_vvss {tt_025C_1v80 {c_vvss 62.6e-15} ss_100C_1v60 {c_vvss 63.4e-15}} 2000}

test gated-setup-3 {the footer opens VGND alone and fixes VVSS at each corner} -body {
    setup_fields signoff/icdrowse_foot.toml
} -result {icdr_foot_sw_4 build/extracted/icdr_foot_sw_4.spice VGND c_vvss {tt_025C_1v80 {c_vvss 63.4e-15} ss_100C_1v60 {c_vvss 64.2e-15}} 2000}

test gated-setup-4 {the fixture is the configuration's lines, trimmed} -body {
    set setup [char::gated_setup signoff/icdrowse_llcr.toml]
    list [dict get $setup config] [split [dict get $setup fixture] \n]
} -result {signoff/icdrowse_llcr.toml {{XSW VNB VNB VPB VPB VNB VPB VNB VPWR VGND icdr_llcr_sw_4} {CVVDD VPWR 0 {c_vvdd}} {CVVSS VGND 0 {c_vvss}}}}

# Set-up failures, each on a small CR configuration with one change

set base {kind = "models"

[[corner]]
name = "tt_025C_1v80"
params = {c_vvss = 62.6e-15}

[library]
bias = {VGND = "open"}
fixture = """
XSW VNB VPB VPB VNB VPB VNB VGND icdr_cr_sw_4
CVVSS VGND 0 {c_vvss}
"""

[spice]
include = ["build/extracted/icdr_cr_sw_4.spice"]
}

proc setup_with {name changes} {
    set path [write_config $name [string map $changes $::base]]
    outcome {char::gated_setup $path}
}

test gated-setup-5 {the small configuration itself passes} -body {
    lassign [setup_with base {}] status setup
    list $status [dict get $setup switch] [dict get $setup params]
} -result {0 icdr_cr_sw_4 {tt_025C_1v80 {c_vvss 62.6e-15}}}

test gated-setup-6 {no [spice] include fails} -body {
    setup_with no_include [list "\[spice\]\ninclude = \[\"build/extracted/icdr_cr_sw_4.spice\"\]\n" ""]
} -result {1 {build/tests/gated/no_include.toml: no [spice] include of the switch's netlist}}

test gated-setup-7 {an include that is no switch netlist fails} -body {
    setup_with logic_include {icdr_cr_sw_4.spice icdr_inv_1.spice}
} -result {1 {build/tests/gated/logic_include.toml: spice.include 'build/extracted/icdr_inv_1.spice' is no extracted switch netlist}}

test gated-setup-8 {no fixture fails} -body {
    setup_with no_fixture [list "fixture = \"\"\"\nXSW VNB VPB VPB VNB VPB VNB VGND icdr_cr_sw_4\nCVVSS VGND 0 {c_vvss}\n\"\"\"\n" ""]
} -result {1 {build/tests/gated/no_fixture.toml: no fixture in """ quotes}}

test gated-setup-9 {a fixture that places another switch fails} -body {
    setup_with other_switch [list "VGND icdr_cr_sw_4\n" "VGND icdr_foot_sw_4\n"]
} -result {1 {build/tests/gated/other_switch.toml: the fixture places no icdr_cr_sw_4}}

test gated-setup-10 {no bias line fails} -body {
    setup_with no_bias [list "bias = {VGND = \"open\"}\n" ""]
} -result {1 {build/tests/gated/no_bias.toml: no bias line}}

test gated-setup-11 {a bias that drives a rail fails} -body {
    setup_with driven_bias [list {VGND = "open"} {VGND = "0"}]
} -result {1 {build/tests/gated/driven_bias.toml: bias gives VGND '0'; a gated cell's rail is open or driven by signoff}}

test gated-setup-12 {a bias that opens a body fails} -body {
    setup_with open_body [list {VGND = "open"} {VGND = "open", VNB = "open"}]
} -result {1 {build/tests/gated/open_body.toml: bias leaves VNB open, which is no rail of a gated cell}}

test gated-setup-13 {a bias that opens nothing fails} -body {
    setup_with empty_bias [list {bias = {VGND = "open"}} {bias = {}}]
} -result {1 {build/tests/gated/empty_bias.toml: bias leaves no rail to the fixture}}

test gated-setup-14 {a corner with no name fails} -body {
    setup_with no_name [list "name = \"tt_025C_1v80\"\n" ""]
} -result {1 {build/tests/gated/no_name.toml: a corner with no name}}

test gated-setup-15 {a corner with no params fails} -body {
    setup_with no_params [list "params = {c_vvss = 62.6e-15}\n" ""]
} -result {1 {build/tests/gated/no_params.toml: corner tt_025C_1v80 has no params}}

test gated-setup-16 {params that lack a rail of the fixture fail} -body {
    setup_with no_rail [list "c_vvss = 62.6e-15" "c_vvdd = 62.6e-15"]
} -result {1 {build/tests/gated/no_rail.toml: corner tt_025C_1v80 gives no c_vvss}}

test gated-setup-17 {a garbled param fails} -body {
    setup_with garbled {62.6e-15 62.3e-1x5}
} -result {1 {build/tests/gated/garbled.toml: corner tt_025C_1v80 gives c_vvss = '62.3e-1x5', not a capacitance}}

test gated-setup-18 {a param of zero or less fails} -body {
    list [setup_with zero {62.6e-15 0}] [setup_with negative {62.6e-15 -62.6e-15}]
} -result {{1 {build/tests/gated/zero.toml: corner tt_025C_1v80 gives c_vvss = '0', not a capacitance}} {1 {build/tests/gated/negative.toml: corner tt_025C_1v80 gives c_vvss = '-62.6e-15', not a capacitance}}}

test gated-setup-19 {no corner fails} -body {
    setup_with no_corner [list "\[\[corner\]\]\nname = \"tt_025C_1v80\"\nparams = {c_vvss = 62.6e-15}\n" ""]
} -result {1 {build/tests/gated/no_corner.toml: no corner}}

test gated-setup-20 {a triple-quoted string after the fixture stays out of it} -body {
    set path [write_config later_string "$base\n\[\[cell\]\]\nname = \"icdr_inv_1\"\nreason = \"\"\"\na note\n\"\"\"\n"]
    split [dict get [char::gated_setup $path] fixture] \n
} -result {{XSW VNB VPB VPB VNB VPB VNB VGND icdr_cr_sw_4} {CVVSS VGND 0 {c_vvss}}}

test gated-setup-21 {a corner with no name fails, though a [[cell]] table with a name follows} -body {
    set text [string map [list "name = \"tt_025C_1v80\"\n" ""] $base]
    set path [write_config cell_name "$text\n\[\[cell\]\]\nname = \"icdr_inv_1\"\n"]
    outcome {char::gated_setup $path}
} -result {1 {build/tests/gated/cell_name.toml: a corner with no name}}

# Rail capacitance, with the set-up written here rather than read from a configuration

set llcr_hand {config hand.toml switch icdr_llcr_sw_4 include sw.spice fixture {} open {VPWR VGND}
    rails {c_vvdd c_vvss} params {tt_025C_1v80 {c_vvdd 87.9e-15 c_vvss 62.3e-15}} steps 2000}
set cr_hand {config hand.toml switch icdr_cr_sw_4 include sw.spice fixture {} open VGND
    rails c_vvss params {tt_025C_1v80 {c_vvss 62.3e-15}} steps 2000}
set llcr_rails {rails {VVDD VVSS} island icdr_isl_llcr}
set cr_rails {rails VVSS island icdr_isl_cr}

# 87.9 fF on VVDD and 62.3 fF on VVSS beyond a switch of 100 fF
set readings {island_vvdd 187.9e-15 switch_vvdd 100e-15 island_vvss 162.3e-15 switch_vvss 100e-15}

proc capacitances {gated deck changes} {
    set char::gated $gated
    set values [dict merge $::readings $changes]
    try {
        return [outcome {char::rail_capacitances tt_025C_1v80 $deck $values}]
    } finally {
        set char::gated {}
    }
}

proc cr_given {value} {
    set gated $::cr_hand
    dict set gated params tt_025C_1v80 c_vvss $value
    capacitances $gated $::cr_rails {}
}

test gated-rail-1 {each rail is the island less its switch, and the configured values come back} -body {
    capacitances $llcr_hand $llcr_rails {}
} -result {0 {c_vvdd 87.9e-15 c_vvss 62.3e-15}}

test gated-rail-2 {within 1% passes above and below} -body {
    list [cr_given 62.92e-15] [cr_given 61.68e-15]
} -result {{0 {c_vvss 62.92e-15}} {0 {c_vvss 61.68e-15}}}

test gated-rail-3 {past 1% fails above and below} -body {
    list [cr_given 62.93e-15] [cr_given 61.67e-15]
} -result {{1 {hand.toml gives c_vvss = 62.93e-15 at tt_025C_1v80; the island's extraction gives 6.23e-14 (set it in the configuration)}} {1 {hand.toml gives c_vvss = 61.67e-15 at tt_025C_1v80; the island's extraction gives 6.23e-14 (set it in the configuration)}}}

test gated-rail-4 {a switch reading of zero or less fails} -body {
    list [capacitances $cr_hand $cr_rails {switch_vvss 0}] [capacitances $cr_hand $cr_rails {switch_vvss -1e-15}]
} -result {{1 {VVSS at tt_025C_1v80: the island reads 1.623e-13 F and its switch 0 F, so no rail capacitance}} {1 {VVSS at tt_025C_1v80: the island reads 1.623e-13 F and its switch -1e-15 F, so no rail capacitance}}}

test gated-rail-5 {an island no larger than its switch fails} -body {
    list [capacitances $cr_hand $cr_rails {island_vvss 100e-15}] [capacitances $cr_hand $cr_rails {island_vvss 90e-15}]
} -result {{1 {VVSS at tt_025C_1v80: the island reads 1e-13 F and its switch 1e-13 F, so no rail capacitance}} {1 {VVSS at tt_025C_1v80: the island reads 9e-14 F and its switch 1e-13 F, so no rail capacitance}}}

test gated-rail-6 {a configuration with no value for a rail of the deck fails} -body {
    capacitances $cr_hand $llcr_rails {}
} -result {1 {hand.toml gives no c_vvdd at tt_025C_1v80; the island's extraction gives 8.79e-14}}

test gated-rail-7 {a configuration that fixes a rail the deck lacks fails} -body {
    capacitances $llcr_hand $cr_rails {}
} -result {1 {hand.toml fixes c_vvdd, which icdr_isl_cr has no rail for}}

# Deck heads and supplies

proc deck_lines {ports {corner_name tt_025C_1v80} {corner ""}} {
    if {$corner eq ""} {
        set corner $::tt
    }
    char::deck_head "icdr_inv_1 test" icdr_inv_1 $corner_name $corner icdr_inv_1.spice $ports \
        [dict get $corner vdd]
}

# the lines up to the sources, the same in both modes
proc ideal_head {} {
    set saved $char::gated
    set char::gated {}
    try {
        return [lrange [deck_lines $::inv_ports] 0 6]
    } finally {
        set char::gated $saved
    }
}

proc use_config {name} {
    set char::gated [char::gated_setup signoff/icdrowse_$name.toml]
}

test gated-deck-1 {an ideal deck gives every rail port its source and has no KLU} -body {
    lrange [deck_lines $inv_ports] 6 end
} -result {{} {VVGND VGND 0 0} {VVNB VNB 0 0} {VVPB VPB 0 1.8} {VVPWR VPWR 0 1.8}}

test gated-deck-2 {LLCR: the bodies keep their sources, then KLU, the switch, both rail capacitances and the fixture} -setup {
    use_config llcr
} -body {
    set lines [deck_lines $inv_ports]
    list [expr {[lrange $lines 0 6] eq [ideal_head]}] [lrange $lines 7 end]
} -cleanup {
    set char::gated {}
} -result [list 1 [list {VVNB VNB 0 0} {VVPB VPB 0 1.8} {.option klu} \
    ".include \"$root/build/extracted/icdr_llcr_sw_4.spice\"" \
    {.param c_vvdd=87.9e-15} {.param c_vvss=62.3e-15} \
    {XSW VNB VNB VPB VPB VNB VPB VNB VPWR VGND icdr_llcr_sw_4} {CVVDD VPWR 0 {c_vvdd}} {CVVSS VGND 0 {c_vvss}}]]

test gated-deck-3 {CR at ss: VPWR keeps its source, VGND has none, the rail capacitance is the corner's} -setup {
    use_config cr
} -body {
    lrange [deck_lines $inv_ports ss_100C_1v60 $ss] 7 end
} -cleanup {
    set char::gated {}
} -result [list {VVNB VNB 0 0} {VVPB VPB 0 1.6} {VVPWR VPWR 0 1.6} {.option klu} \
    ".include \"$root/build/extracted/icdr_cr_sw_4.spice\"" {.param c_vvss=63.4e-15} \
    {XSW VNB VPB VPB VNB VPB VNB VGND icdr_cr_sw_4} {CVVSS VGND 0 {c_vvss}}]

test gated-deck-4 {the footer: VPWR keeps its source, VGND has none} -setup {
    use_config foot
} -body {
    lrange [deck_lines $inv_ports] 7 end
} -cleanup {
    set char::gated {}
} -result [list {VVNB VNB 0 0} {VVPB VPB 0 1.8} {VVPWR VPWR 0 1.8} {.option klu} \
    ".include \"$root/build/extracted/icdr_foot_sw_4.spice\"" {.param c_vvss=63.4e-15} \
    {XSW VPB VPB VNB VPB VNB VGND icdr_foot_sw_4} {CVVSS VGND 0 {c_vvss}}]

test gated-deck-5 {a fixture rail that is no port of the cell fails} -setup {
    use_config llcr
} -body {
    outcome {deck_lines {A VNB VPB VPWR Y}}
} -cleanup {
    set char::gated {}
} -result {1 {icdr_inv_1: the fixture's rail VGND is no port of icdr_inv_1.spice}}

test gated-deck-6 {a corner that the configuration lacks fails} -setup {
    use_config llcr
} -body {
    list [outcome {deck_lines $inv_ports ff_n40C_1v95}] [outcome {char::gated_lines ff_n40C_1v95}]
} -cleanup {
    set char::gated {}
} -result {{1 {signoff/icdrowse_llcr.toml has no corner ff_n40C_1v95}} {1 {signoff/icdrowse_llcr.toml has no corner ff_n40C_1v95}}}

test gated-supply-1 {the supply sum leaves out an open VPWR and keeps a driven one} -body {
    set sums [list [char::supply_sum $inv_ports]]
    foreach name {llcr cr foot} {
        use_config $name
        lappend sums [char::supply_sum $inv_ports]
    }
    set sums
} -cleanup {
    set char::gated {}
} -result {i(vvpb)+i(vvpwr) i(vvpb) i(vvpb)+i(vvpwr) i(vvpb)+i(vvpwr)}

# Print step

proc windows {slew load} {
    set ideal [char::window $slew $load]
    use_config llcr
    set gated [char::window $slew $load]
    set char::gated {}
    lmap values [list $ideal $gated] {lmap value $values {format %.6g $value}}
}

# half = slew / 0.6 + 0.5 ns + 120 ns/pF * load
test gated-window-1 {50 ps and 20 fF: 2 * half / 4000 ideal, 2 * half / 2000 gated} -body {
    windows 0.05 0.02
} -cleanup {
    set char::gated {}
} -result {{0.0833333 2.98333 0.00149167} {0.0833333 2.98333 0.00298333}}

test gated-window-2 {50 ps and 5 fF: the ideal step at the 1 ps floor, the gated one above it} -body {
    windows 0.05 0.005
} -cleanup {
    set char::gated {}
} -result {{0.0833333 1.18333 0.001} {0.0833333 1.18333 0.00118333}}

test gated-window-3 {10 ps and 0.5 fF: both at the floor} -body {
    windows 0.01 0.0005
} -cleanup {
    set char::gated {}
} -result {{0.0166667 0.576667 0.001} {0.0166667 0.576667 0.001}}

# Rail capacitance deck, on made-up netlists with the extraction's ports

proc rail_lines {folder pattern} {
    set deck [char::rail_deck tt_025C_1v80 $::tt [file join $::cases $folder]]
    lsearch -all -inline -regexp [split [dict get $deck text] \n] $pattern
}

test gated-raildeck-1 {each rail has a current source on the island side and on the switch side, and the switch's bodies sit on VDD and VSS} -setup {
    use_config llcr
} -body {
    rail_lines llcr {^[XI]}
} -cleanup {
    set char::gated {}
} -result {{XISLAND CI EN GA GB DROWSY SLEEPB VG CO Y0 Y1 Y2 Y3 Q QB VDD VSS I_VVDD I_VVSS icdr_isl_llcr} {XSWITCH DROWSY SLEEPB VG VDD VSS VDD VSS S_VVDD S_VVSS icdr_llcr_sw_4} {II_VVDD I_VVDD 0 dc 0 ac 0} {IS_VVDD S_VVDD 0 dc 0 ac 0} {II_VVSS I_VVSS 0 dc 0 ac 0} {IS_VVSS S_VVSS 0 dc 0 ac 0}}

test gated-raildeck-2 {the island's inputs sit at their active levels, and the latch starts from Q low} -setup {
    use_config llcr
} -body {
    rail_lines llcr {^(V|\.nodeset)}
} -cleanup {
    set char::gated {}
} -result {{VCI CI 0 0} {VEN EN 0 1.8} {VGA GA 0 0} {VGB GB 0 0} {VDROWSY DROWSY 0 0} {VSLEEPB SLEEPB 0 0} {VVG VG 0 1.8} {VVDD VDD 0 1.8} {VVSS VSS 0 0} {.nodeset v(Q)=0 v(QB)=1.8}}

test gated-raildeck-3 {each rail is driven in turn with the other rail's sources at 0} -setup {
    use_config llcr
} -body {
    rail_lines llcr {^(alter|ac|print) }
} -cleanup {
    set char::gated {}
} -result {{alter ii_vvdd acmag = 1} {alter is_vvdd acmag = 1} {alter ii_vvss acmag = 0} {alter is_vvss acmag = 0} {ac lin 1 1e9 1e9} {print island_vvdd switch_vvdd} {alter ii_vvdd acmag = 0} {alter is_vvdd acmag = 0} {alter ii_vvss acmag = 1} {alter is_vvss acmag = 1} {ac lin 1 1e9 1e9} {print island_vvss switch_vvss}}

test gated-raildeck-4 {the deck reads both netlists and names its rails, values and island} -setup {
    use_config llcr
} -body {
    set deck [char::rail_deck tt_025C_1v80 $tt $cases/llcr]
    list [lsearch -all -inline [split [dict get $deck text] \n] .include*] [dict remove $deck text]
} -cleanup {
    set char::gated {}
} -result [list [list ".include \"$root/tests/cases/gated/llcr/icdr_isl_llcr.spice\"" \
    ".include \"$root/tests/cases/gated/llcr/icdr_llcr_sw_4.spice\""] \
    {rails {VVDD VVSS} names {island_vvdd switch_vvdd island_vvss switch_vvss} island icdr_isl_llcr}]

test gated-raildeck-5 {a switch port with no active level fails} -setup {
    use_config llcr
} -body {
    outcome {char::rail_deck tt_025C_1v80 $tt $cases/sense}
} -cleanup {
    set char::gated {}
} -result {1 {icdr_llcr_sw_4: port SENSE has no active level}}

test gated-raildeck-6 {an island rail that the switch lacks fails} -setup {
    use_config llcr
} -body {
    outcome {char::rail_deck tt_025C_1v80 $tt $cases/no_vvdd}
} -cleanup {
    set char::gated {}
} -result {1 {icdr_isl_llcr has rail VVDD, which icdr_llcr_sw_4 has not}}

# Islands

test gated-island-1 {each switch's island} -body {
    lmap switch {icdr_llcr_sw_4 icdr_cr_sw_4 icdr_foot_sw_4} {char::island_of $switch}
} -result {icdr_isl_llcr icdr_isl_cr icdr_isl_foot}

test gated-island-2 {a name that is no switch fails} -body {
    list [outcome {char::island_of icdr_inv_1}] [outcome {char::island_of icdr_isl_llcr}]
} -result {{1 {icdr_inv_1 is no switch of the library}} {1 {icdr_isl_llcr is no switch of the library}}}

# Liberty header

proc header {corner_name library rails {lines 9}} {
    set text [char::liberty_text $corner_name [dict get $char::corners $corner_name] {} $library $rails]
    lrange [split $text \n] 0 [expr {$lines - 1}]
}

test gated-liberty-1 {LLCR names the switch, both rails in fF, the island, the configuration and make lib} -setup {
    use_config llcr
} -body {
    header tt_025C_1v80 icdrowse_llcr {c_vvdd 87.9e-15 c_vvss 62.3e-15}
} -cleanup {
    set char::gated {}
} -result [list {/* icdrowse cells at tt_025C_1v80 on the virtual rails of icdr_llcr_sw_4,} {   generated by char/char.tcl from ngspice runs on the netlists that signoff} {   extract writes, with the kit's combined models. The cell's VPWR and VGND} {   reach VDD and VSS through the switch's extracted netlist} {   in its active mode, with the island's rail capacitance behind it} {   (87.9 fF on VVDD, 62.3 fF on VVSS, from icdr_isl_llcr's extraction),} {   and the cell switches alone. The bodies stay on VPB and VNB. Made by} {   make gated, which runs char/char.tcl -gated signoff/icdrowse_llcr.toml. */} "library (\"icdrowse_llcr__tt_025C_1v80\") \{"]

test gated-liberty-2 {CR: one open rail reaches its supply} -setup {
    use_config cr
} -body {
    lrange [header ss_100C_1v60 icdrowse_cr {c_vvss 63.4e-15}] 2 8
} -cleanup {
    set char::gated {}
} -result [list {   extract writes, with the kit's combined models. The cell's VGND} {   reaches VSS through the switch's extracted netlist} {   in its active mode, with the island's rail capacitance behind it} {   (63.4 fF on VVSS, from icdr_isl_cr's extraction),} {   and the cell switches alone. The bodies stay on VPB and VNB. Made by} {   make gated, which runs char/char.tcl -gated signoff/icdrowse_cr.toml. */} "library (\"icdrowse_cr__ss_100C_1v60\") \{"]

test gated-liberty-3 {an ideal library keeps the old header and name} -body {
    set text [char::liberty_text tt_025C_1v80 $tt {}]
    lrange [split $text \n] 0 2
} -result [list {/* icdrowse cells at tt_025C_1v80, generated by char/char.tcl from ngspice runs on} {   the netlists that signoff extract writes, with the kit's combined models. */} "library (\"icdrowse__tt_025C_1v80\") \{"]

# Second look at the rail capacitance: the charge that each virtual rail
# takes in a 10 mV step with the switch off, the island's less its switch's
# alone, against the configured value at tt. The two methods differ in the
# switch's state and in frequency (the step's charge is counted over 1 ns),
# so they agree within 15%, which a factor of 2 or a swapped rail misses.

proc extracted {cell} {
    set netlist [file join $::work extracted $cell.spice]
    if {![file readable $netlist]} {
        exec signoff extract signoff/icdrowse.toml $cell \
            --out [file join $::work extract_$cell] --to [file join $::work extracted] 2>@1
        if {![file readable $netlist]} {
            error "signoff extract wrote no $netlist"
        }
    }
    return [file normalize $netlist]
}

proc charge_deck {island switch rails} {
    set island_ports [char::ports [extracted $island] $island]
    set switch_ports [char::ports [extracted $switch] $switch]
    set lines [list "* rail capacitance by charge" ".lib \"[char::models]\" tt" \
        ".include \"[extracted $island]\"" ".include \"[extracted $switch]\"" ".temp 25" \
        ".option gmin=1e-15 klu"]
    set levels {CI 0 EN 1.8 GA 0 GB 0 DROWSY 0 SLEEPB 1.8 VG 0 VDD 1.8 VSS 0}
    dict for {port level} $levels {
        if {$port in $island_ports || $port in $switch_ports} {
            lappend lines "V$port $port 0 $level"
        }
    }
    lappend lines "XISLAND [lmap port $island_ports {expr {$port in $rails ? "I_$port" : $port}}] $island"
    set nodes [lmap port $switch_ports {
        switch -glob -- $port { VPB {string cat VDD} VNB {string cat VSS} VV* {string cat S_$port} default {string cat $port} }
    }]
    lappend lines "XSWITCH $nodes $switch"
    set start 1
    set measures {}
    foreach rail $rails {
        set level [expr {$rail eq "VVDD" ? 1.8 : 0}]
        set step [expr {$rail eq "VVDD" ? -0.01 : 0.01}]
        set ramp "PWL(0 $level ${start}n $level [expr {$start + 0.2}]n [expr {$level + $step}])"
        lappend lines "VI_$rail I_$rail 0 $ramp" "VS_$rail S_$rail 0 $ramp"
        foreach side {i s} {
            lappend measures "meas tran q${side}_[string tolower $rail] integ i(v${side}_[string tolower $rail])\
                from=[expr {$start - 0.1}]n to=[expr {$start + 1.2}]n"
        }
        incr start 2
    }
    lappend lines ".nodeset v(Q)=0 v(QB)=1.8" ".control" "set numdgt=10" "tran 5p ${start}n 0 5p" {*}$measures \
        "print [join [lmap rail $rails {string cat qi_[string tolower $rail] { } qs_[string tolower $rail]}]]" \
        "echo icdr_deck_done" ".endc" ".end"
    return [join $lines \n]\n
}

proc charge_capacitances {island switch rails} {
    set folder [file join $::work charge_$island]
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle [charge_deck $island $switch $rails]
    close $handle
    file copy -force [file join [file dirname [char::models]] spinit] [file join $folder .spiceinit]
    set log [exec sh -c "cd $folder && ngspice -b deck.sp 2>&1"]
    set names {}
    foreach rail $rails {
        lappend names qi_[string tolower $rail] qs_[string tolower $rail]
    }
    set values [char::parse_log $log $names list]
    set result {}
    foreach rail $rails {
        set low [string tolower $rail]
        dict set result c_$low [expr {abs([dict get $values qi_$low] - [dict get $values qs_$low]) / 0.01}]
    }
    return $result
}

foreach {name island switch rails} {
    llcr icdr_isl_llcr icdr_llcr_sw_4 {VVDD VVSS}
} {
    test gated-charge-$name "$island's rail capacitance by charge against the configured one at tt" -body {
        set configured [dict get [char::gated_setup signoff/icdrowse_$name.toml] params tt_025C_1v80]
        set found [charge_capacitances $island $switch $rails]
        set result {}
        dict for {rail value} $found {
            set given [dict get $configured $rail]
            puts [format "%s %s: %.1f fF by charge, %.1f fF configured" $island $rail [expr {$value * 1e15}] \
                [expr {$given * 1e15}]]
            lappend result $rail [expr {abs($value - $given) <= 0.15 * $given}]
        }
        set result
    } -result [concat {*}[lmap rail $rails {list c_[string tolower $rail] 1}]]
}

cleanupTests
