# The sleep current's parts: made-up devices and model currents, and the
# branch table against the terminal currents of the kit's own devices

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches walk.tcl]

set work [file join $root build tests parts]
file mkdir $work

proc device {path model nodes {role logic}} {
    dict create path $path model $model nodes $nodes role $role
}

# Model currents of device INDEX, each in A and 0 unless named in CURRENTS,
# with its n-type vds
proc currents {index vds {currents {}}} {
    set values [dict create [walk::part_name $index vds] $vds]
    foreach {parameter - - -} $walk::branches {
        set value [expr {[dict exists $currents $parameter] ? [dict get $currents $parameter] : 0.0}]
        dict set values [walk::part_name $index $parameter] $value
    }
    return $values
}

proc rounded {parts} {
    dict map {side sums} $parts {
        dict map {part value} [dict filter $sums script {part value} {expr {$value != 0}}] {
            format %.4g $value
        }
    }
}

# An LLCR island of one device each, with one device of each of the
# driver's stacks, in sleep. PST leaks 2 pA from VDD to VVDD through its
# channel and 0.5 pA through its drain junction (an n-type ibd of -0.5 pA
# is 0.5 pA from body to drain in a pfet); the logic's pfet junction gives
# 3 pA; the logic's nfet junction takes 4 pA into the substrate and NST's
# channel 1.5 pA; PT passes 0.25 pA from VVSS to VG, the pull-up 0.75 pA
# from its middle to VG and the pull-down 1 pA from VG to VSS; the well
# diode carries 0.1 pA.
proc island {} {
    set devices [list \
        [device m.pst sky130_fd_pr__pfet_01v8_hvt {VVDD SLEEPB VDD VDD} pst] \
        [device m.nst sky130_fd_pr__nfet_01v8 {VVSS VG VSS VSS} nst] \
        [device m.pt sky130_fd_pr__nfet_01v8 {VVSS DROWSY VG VSS} pt] \
        [device m.p1 sky130_fd_pr__pfet_01v8 {xisland.y VVSS VVDD VDD}] \
        [device m.n1 sky130_fd_pr__nfet_01v8_lvt {xisland.y VVDD VVSS VSS}] \
        [device m.up sky130_fd_pr__pfet_01v8_hvt {VG clock_b up_middle VDD} pullup] \
        [device m.down sky130_fd_pr__nfet_01v8 {VG clock VSS VSS} pulldown]]
    set values [dict merge \
        [currents 1 0.5 {id 2e-12 ibd -0.5e-12}] \
        [currents 2 0.2 {id 1.5e-12}] \
        [currents 3 0.1 {id 0.25e-12}] \
        [currents 4 0.3 {ibd -3e-12}] \
        [currents 5 0.4 {ibd -4e-12}] \
        [currents 6 1.0 {id 0.75e-12}] \
        [currents 7 0.3 {id 1e-12}]]
    list $devices $values
}

test parts-read-1 {the parts of a made-up island, where they enter, leave and reach VG} -body {
    lassign [island] devices values
    rounded [walk::parts $devices $values 0.1e-12]
} -result {in {pst_channel 2 logic_junction 3 switch_junction 0.5 well 0.1} out {nst_channel 1.5 logic_junction 4 well 0.1 pulldown 1} vg {pt_channel 0.25 pullup 0.75 pulldown -1}}

# With its n-type vds negative the pull-up's channel, which the model
# reports in its own orientation, runs from its drain (VG) to its source
test parts-read-2 {a negative n-type vds turns the channel round} -body {
    lassign [island] devices values
    set reverse [dict replace $values [walk::part_name 6 vds] -1.0]
    list [format %.4g [dict get [walk::parts $devices $values 0] vg pullup]] \
        [format %.4g [dict get [walk::parts $devices $reverse 0] vg pullup]]
} -result {0.75 -0.75}

test parts-read-3 {each side's sum is the current on that side} -body {
    lassign [island] devices values
    set parts [walk::parts $devices $values 0.1e-12]
    list [format %.4g [walk::parts_sum [dict get $parts in]]] [format %.4g [walk::parts_sum [dict get $parts out]]]
} -result {5.6 6.6}

# A planted strap is a kit poly resistor from VVDD to VDD; its current, 1 pA
# from VDD to VVDD, is -1 pA from its first node to its second
test parts-read-5 {a kit resistor is one branch, counted as a part of its own} -body {
    set strap [dict create path r.strap model sky130_fd_pr__res_generic_po nodes {VVDD VDD}]
    dict set strap role [walk::device_role $strap here]
    set values [dict create dev1_i -1e-12]
    list [dict get $strap role] [walk::device_parameters $strap] \
        [format %.4g [dict get [walk::parts [list $strap] $values 0] in resistor]]
} -result {resistor i 1}

test parts-read-4 {a missing or garbled model current fails} -body {
    lassign [island] devices values
    set missing [catch {walk::parts $devices [dict remove $values dev3_ibs] 0} one]
    set garbled [catch {walk::parts $devices [dict replace $values dev3_ibs 1e-12x] 0} two]
    set well [catch {walk::parts $devices $values nan} three]
    list $missing $one $garbled $two $well $three
} -result {1 {no value dev3_ibs for m.pt} 1 {dev3_ibs of m.pt reads '1e-12x', not a number} 1 {the well diode's current reads 'nan', not a number}}

# Roles

test parts-role-1 {the switch's devices by model, gate and ends, the rest the logic's} -body {
    lmap nodes {{VVSS VG VSS VSS} {VSS VG VVSS VSS} {VVSS DROWSY VG VSS} {VDD SLEEPB VVDD VDD}
            {xisland.a EN VVSS VSS}} model {nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8_hvt nfet_01v8_lvt} {
        walk::device_role [device m.x sky130_fd_pr__$model $nodes] here
    }
} -result {nst nst pt pst logic}

test parts-role-2 {an nfet_01v8 that is no switch device, or an unknown model, is refused} -body {
    set nfet [catch {walk::device_role [device m.x sky130_fd_pr__nfet_01v8 {xisland.a EN VVSS VSS}] here} one]
    set hvt [catch {walk::device_role [device m.y sky130_fd_pr__pfet_01v8_hvt {VVDD A VDD VDD}] here} two]
    list $nfet $one $hvt $two
} -result {1 {here: m.x (sky130_fd_pr__nfet_01v8, gate on EN) is no switch device and no logic} 1 {here: m.y (sky130_fd_pr__pfet_01v8_hvt, gate on A) is no switch device and no logic}}

# Closure

test parts-closure-1 {the larger difference from the current read, whichever side it is on} -body {
    set one [walk::parts_pct {{in 1.0199 1.0} {out 0.9805 1.0}}]
    set two [walk::parts_pct {{in 0.9805 1.0} {out 1.0199 1.0}}]
    set three [walk::parts_pct {{in 1.0201 1.0} {out 0.99 1.0}}]
    list [format "%.2f %s" {*}$one] [format "%.2f %s" {*}$two] [format "%.2f %s" {*}$three]
} -result {{1.99 in} {1.99 out} {2.01 in}}

test parts-closure-2 {no current read, or a garbled one, fails} -body {
    set zero [catch {walk::parts_pct {{in 1.0 0}}} one]
    set garbled [catch {walk::parts_pct {{in 1.0 1.0x}}} two]
    set empty [catch {walk::parts_pct {}} three]
    list $zero $one $garbled $two $empty $three
} -result {1 {parts: in: 0 pA read, not a leakage} 1 {parts: in has '1.0' against '1.0x', not two numbers} 1 {parts: nothing to compare}}

# The deck

test parts-deck-1 {every device prints its vds and its eleven model currents} -body {
    lassign [island] devices values
    set lines [walk::part_lines [lrange $devices 0 0]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [lindex $lines end] \
        [llength [walk::part_values $devices]]
} -result {13 {let dev1_vds = @m.pst[vds]} {let dev1_isub = @m.pst[isub]} {print dev1_vds dev1_id dev1_isub dev1_igidl dev1_igisl dev1_ibd dev1_ibs dev1_igs dev1_igcs dev1_igd dev1_igcd dev1_igb} 84}

# The VG driver of the walk's decks, its chip-side rails read as the
# island's VDD and VSS and the driver's ends of its sense sources as VG
test parts-deck-2 {the driver's devices as the parts take them are those of the walk's decks} -body {
    set walk::setup [dict create island icdr_isl_llcr corner tt_025C_1v80 vdd 1.8 header h.spice \
        reduced r.spice well [dict create area 1 perimeter 1 models w.spice] parts {}]
    set deck [dict create name op kind active from sleep to sleep reference vss netlist reduced ac 0 write "" \
        nodeset {} nst {} save 0 gmin 0 parts 0 stop 0 columns {}]
    set text [walk::deck_text $deck]
    set found {}
    foreach {instance model role nodes} $walk::driver_devices {
        if {![regexp -line "^[string toupper $instance] (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) " $text -> d g s b used]} {
            error "the deck has no $instance"
        }
        set mapped [string map {vdd_chip VDD vss_chip VSS vg_up VG vg_down VG} [list $d $g $s $b]]
        lappend found [expr {$mapped eq $nodes && $used eq $model}]
    }
    set found
} -result {1 1 1 1}

# The branch table against the kit's devices: each terminal's current, as
# the parts add it up, against a sense source on that terminal, for an
# nfet and a pfet, each forward and with its n-type vds negative, at ss.
# The four sources' currents fail to add up to zero by about 2e-5 pA, so
# the two may differ by 5e-5 pA; GIDL, the smallest current that matters
# here (1.5e-4 pA on the forward pfet's drain), would be off by twice its
# size if its sense were wrong.
set terminals {d g s b}
set biases {
    n_forward sky130_fd_pr__nfet_01v8 {1.2 0.1 0.3 0} {w=0.65 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6}
    n_reverse sky130_fd_pr__nfet_01v8 {0 0 0.157 0} {w=0.65 l=0.15 ad=0.09 as=0.15 pd=0.93 ps=1.6}
    p_forward sky130_fd_pr__pfet_01v8 {0.6 1.6 1.1 1.6} {w=0.675 l=0.15 ad=0.2 as=0.2 pd=2 ps=2}
    p_reverse sky130_fd_pr__pfet_01v8_hvt {1.6 1.6 0.675 1.6} {w=0.94 l=0.15 ad=0.13 as=0.27 pd=1.22 ps=2.45}
}

# Runs one deck of the four devices with a source on every terminal, and
# returns the devices and the values it prints
proc terminal_currents {} {
    global work root biases terminals
    set built [walk::schematic icdr_isl_llcr ss_100C_1v60 $root [file join $work header]]
    set lines [list "* terminal currents of kit devices against their model currents" \
        ".include \"[dict get $built header]\"" ".option gmin=1e-18"]
    set devices {}
    foreach {name model volts sizes} $biases {
        set nodes [lmap terminal $terminals {string cat ${name}_$terminal}]
        lappend lines "X$name [join $nodes] $model $sizes"
        foreach terminal $terminals volt $volts {
            lappend lines "V${name}_$terminal ${name}_$terminal 0 $volt"
        }
        lappend devices [device "m.x$name.m$model" $model $nodes]
    }
    lappend lines .control "set numdgt=10" "option abstol=1e-18" op
    set names {}
    foreach {name - - -} $biases {
        foreach terminal $terminals {
            lappend lines "let into_${name}_$terminal = -i(v${name}_$terminal)"
            lappend names into_${name}_$terminal
        }
    }
    lappend lines "print [join $names]" {*}[walk::part_lines $devices] "echo icdr_deck_done" .endc .end
    set run [file join $work terminals]
    walk::write_run $run [join $lines \n]\n
    set here [pwd]
    cd $run
    try {
        catch {exec ngspice -b deck.sp >& run.log}
    } finally {
        cd $here
    }
    list $devices [walk::parse_log [walk::read_text [file join $run run.log]] \
        [concat $names [walk::part_values $devices]] terminals]
}

test parts-model-1 {the parts of each terminal add up to the current that its source reads} -body {
    lassign [terminal_currents] devices values
    set off {}
    set index 0
    foreach device $devices {name - - -} $biases {
        incr index
        set single [dict create]
        foreach key [dict keys $values dev${index}_*] {
            dict set single [string map [list dev$index dev1] $key] [dict get $values $key]
        }
        foreach terminal $terminals {
            set nodes [lmap node [dict get $device nodes] t $terminals {
                expr {$t eq $terminal ? "VDD" : $node}
            }]
            set sum [walk::parts_sum [dict get [walk::parts [list [dict replace $device nodes $nodes]] $single 0] in]]
            set read [expr {[dict get $values into_${name}_$terminal] * 1e12}]
            if {abs($sum - $read) > 1e-6 * abs($read) + 5e-5} {
                lappend off [format "%s %s: parts %.6g pA, source %.6g pA" $name $terminal $sum $read]
            }
        }
    }
    set off
} -result {}

cleanupTests
