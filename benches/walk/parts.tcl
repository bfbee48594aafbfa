# Where the sleep current goes. Each kit FET is split into two-terminal
# branches, one for each current that the BSIM4 model reports (the channel,
# the two junctions, GIDL and GISL, impact ionisation and the five gate
# currents), and a kit resistor is one branch. Every branch with exactly
# one end on VDD is counted where the current enters, every branch with
# exactly one end on VSS where it leaves. The parts of each side must add
# up to the current that the walk reads on that side.

namespace eval walk {
    # Model currents of a FET, each with the part it feeds and the two
    # terminals it flows between, first to second, in the model's n-type
    # sense. For a pfet the current flows the other way. The model reports
    # the channel and impact ionisation in its own orientation, which swaps
    # drain and source where the n-type vds is negative (an nfet whose
    # source lies above its drain, say); the others keep their terminals.
    variable branches {
        id channel d s
        isub impact d b
        igidl gidl d b
        igisl gidl s b
        ibd junction b d
        ibs junction b s
        igs gate g s
        igcs gate g s
        igd gate g d
        igcd gate g d
        igb gate g b
    }
    variable oriented {id isub}

    # The parts, in the order of the tables
    variable part_names {
        pst_channel nst_channel pt_channel logic_channel logic_junction switch_junction
        logic_gidl switch_gidl impact gate resistor well pullup pulldown
    }

    # The VG driver of deck_text, with its nodes as the parts see them:
    # chip-side VDD and VSS are the island's, and the driver's ends of its
    # sense sources are VG
    variable driver_devices {
        xup_data sky130_fd_pr__pfet_01v8_hvt pullup {up_middle up_b VDD VDD}
        xup_clock sky130_fd_pr__pfet_01v8_hvt pullup {VG clock_b up_middle VDD}
        xdown_clock sky130_fd_pr__nfet_01v8 pulldown {VG clock down_middle VSS}
        xdown_data sky130_fd_pr__nfet_01v8 pulldown {down_middle down VSS VSS}
    }

}

# The role of an island's kit device: the switch's PST, NST or PT by its
# model, gate and ends, any other nfet_01v8_lvt or pfet_01v8 the logic's
proc walk::device_role {device where} {
    lassign [dict get $device nodes] drain gate source
    set model [dict get $device model]
    if {[string match sky130_fd_pr__res_* $model]} {
        return resistor
    }
    set ends [lsort [list $drain $source]]
    if {$model eq "sky130_fd_pr__nfet_01v8" && $gate eq "VG" && $ends eq {VSS VVSS}} {
        return nst
    }
    if {$model eq "sky130_fd_pr__nfet_01v8" && $gate eq "DROWSY" && $ends eq {VG VVSS}} {
        return pt
    }
    if {$model eq "sky130_fd_pr__pfet_01v8_hvt" && $gate eq "SLEEPB" && $ends eq {VDD VVDD}} {
        return pst
    }
    if {$model in {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8}} {
        return logic
    }
    error "$where: [dict get $device path] ($model, gate on $gate) is no switch device and no logic"
}

# The devices whose currents the parts take apart: the island's, each with
# its role, then the VG driver's
proc walk::part_devices {devices where} {
    variable driver_devices
    set found {}
    foreach device $devices {
        lappend found [dict merge $device [dict create role [device_role $device $where]]]
    }
    foreach {instance model role nodes} $driver_devices {
        lappend found [dict create path "m.$instance.m$model" model $model nodes $nodes role $role]
    }
    return $found
}

# The name that a deck prints for model current PARAMETER of device INDEX
proc walk::part_name {index parameter} {
    return "dev${index}_$parameter"
}

# What a deck prints of DEVICE: a resistor's current, or a FET's n-type
# vds and its model currents
proc walk::device_parameters {device} {
    variable branches
    if {[dict get $device role] eq "resistor"} {
        return i
    }
    concat vds [lmap {parameter - - -} $branches {set parameter}]
}

# Control lines that print every model current of DEVICES
proc walk::part_lines {devices} {
    set lines {}
    set index 0
    foreach device $devices {
        incr index
        set names {}
        foreach parameter [device_parameters $device] {
            set name [part_name $index $parameter]
            lappend lines "let $name = @[dict get $device path]\[$parameter\]"
            lappend names $name
        }
        lappend lines "print [join $names]"
    }
    return $lines
}

# The names that part_lines prints
proc walk::part_values {devices} {
    set names {}
    set index 0
    foreach device $devices {
        incr index
        foreach parameter [device_parameters $device] {
            lappend names [part_name $index $parameter]
        }
    }
    return $names
}

# Model value PARAMETER of device INDEX in VALUES, a number
proc walk::part_value {values index parameter device} {
    set name [part_name $index $parameter]
    if {![dict exists $values $name]} {
        error "no value $name for [dict get $device path]"
    }
    set value [dict get $values $name]
    if {![char::is_number $value]} {
        error "$name of [dict get $device path] reads '$value', not a number"
    }
    return $value
}

# The part of a branch of mechanism KIND in a device of ROLE
proc walk::part_of {role kind} {
    if {$role in {pullup pulldown resistor}} {
        return $role
    }
    switch -- $kind {
        channel {return ${role}_channel}
        junction - gidl {return [expr {$role eq "logic" ? "logic_$kind" : "switch_$kind"}]}
        default {return $kind}
    }
}

# Every part's current in pA, entering from VDD (in), leaving by VSS (out)
# and reaching VG (vg), from the model currents VALUES of DEVICES and the
# well diode's current WELL in A. A branch between two nodes of one side
# carries nothing across it.
proc walk::parts {devices values well} {
    variable branches
    variable oriented
    variable part_names
    foreach side {in out vg} {
        set sums($side) {}
        foreach part $part_names {
            dict set sums($side) $part 0.0
        }
    }
    set index 0
    foreach device $devices {
        incr index
        set role [dict get $device role]
        set sense [expr {[string match *pfet* [dict get $device model]] ? -1.0 : 1.0}]
        set terminals {}
        if {$role eq "resistor"} {
            foreach terminal {r0 r1} node [dict get $device nodes] {
                dict set terminals $terminal $node
            }
            set reverse 0
            set device_branches {i resistor r0 r1}
        } else {
            foreach terminal {d g s b} node [dict get $device nodes] {
                dict set terminals $terminal $node
            }
            set reverse [expr {[part_value $values $index vds $device] < 0}]
            set device_branches $branches
        }
        foreach {parameter kind from to} $device_branches {
            set current [expr {$sense * [part_value $values $index $parameter $device] * 1e12}]
            if {$reverse && $parameter in $oriented} {
                set from [string map {d s s d} $from]
                set to [string map {d s s d} $to]
            }
            set first [dict get $terminals $from]
            set second [dict get $terminals $to]
            set part [part_of $role $kind]
            foreach {side node sign} {in VDD 1 out VSS -1 vg VG -1} {
                if {$first eq $node && $second ne $node} {
                    dict set sums($side) $part [expr {[dict get $sums($side) $part] + $sign * $current}]
                } elseif {$second eq $node && $first ne $node} {
                    dict set sums($side) $part [expr {[dict get $sums($side) $part] - $sign * $current}]
                }
            }
        }
    }
    if {![char::is_number $well]} {
        error "the well diode's current reads '$well', not a number"
    }
    foreach side {in out} {
        dict set sums($side) well [expr {[dict get $sums($side) well] + $well * 1e12}]
    }
    dict create in $sums(in) out $sums(out) vg $sums(vg)
}

# The sum of a side's parts
proc walk::parts_sum {parts} {
    set total 0.0
    dict for {part value} $parts {
        set total [expr {$total + $value}]
    }
    return $total
}

# Each side's parts against the current the walk reads there, as pairs
# {what parts measured}; the largest difference in percent of the measured
# current, which the project's rows parts_* judge at 2%
proc walk::parts_pct {pairs} {
    largest parts $pairs {{what first second} {
        if {$second <= 0} {
            error "parts: $what: [format %.4g $second] pA read, not a leakage"
        }
        expr {abs($first / $second - 1) * 100}
    }}
}
