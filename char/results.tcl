# Reading ngspice's output: values, limits, the slowest side state and the
# points added where a table bends

namespace eval char {
    # Limits the characteriser enforces. A point outside one stops the run.
    variable limits {
        settle 0.01
        capacitance_pf 0.1
        charge_tail 0.01
        leakage_nw 1000.0
        bend_fraction 0.05
        bend_ns 0.002
    }
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

proc char::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc char::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc char::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Values printed as "name = number". NAMES are those the deck must print;
# DESCRIBE turns a name into the point it belongs to.
proc char::parse_log {text names describe} {
    set first_error ""
    set values {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$first_error eq "" && [regexp {^Error\M} $line]} {
            set first_error $line
        }
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            if {[dict exists $values $name]} {
                error "[{*}$describe $name]: $name printed twice"
            }
            dict set values $name $value
        }
    }
    if {[lsearch -exact [split $text \n] icdr_deck_done] < 0} {
        set reason [expr {$first_error eq "" ? "no error line" : $first_error}]
        error "ngspice did not finish the deck ($reason)"
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            # ngspice refuses the whole print line when one measure of the
            # point failed, so name the point's own failed measure
            set reason ""
            regexp {^(p[0-9]+_)} $name -> point
            if {[regexp -line "Error: measure\\s+$name\\M.*" $text line]
                    || ([info exists point] && [regexp -line "Error: measure\\s+${point}\\S*.*" $text line])} {
                set reason " ([string trim $line])"
            }
            error "[{*}$describe $name]: measure $name is missing$reason"
        }
        set value [dict get $values $name]
        if {[regexp -nocase {nan|inf} $value]} {
            error "[{*}$describe $name]: measure $name is $value"
        }
        if {![is_number $value]} {
            error "[{*}$describe $name]: measure $name reads '$value', not a number"
        }
    }
    if {$first_error ne ""} {
        error "ngspice reported: $first_error"
    }
    return $values
}

proc char::levels_key {inputs levels} {
    set terms {}
    foreach pin $inputs {
        if {[dict exists $levels $pin]} {
            lappend terms $pin=[dict get $levels $pin]
        }
    }
    return [join $terms ,]
}

# Leakage of every input state, in nW, from the leakage deck's values.
# Returns key -> {levels power current}.
proc char::leakage_states {cell spec corner deck values} {
    variable limits
    set vdd [dict get $corner vdd]
    set inputs [dict get $spec inputs]
    set states {}
    dict for {code levels} [dict get $deck states] {
        set current [expr {-[dict get $values s${code}_i]}]
        set power [expr {$vdd * $current * 1e9}]
        set where "$cell leakage, inputs [when_text $levels]"
        if {$power <= 0} {
            error "$where: the supplies deliver [format %.4g [expr {$power + 0.0}]] nW, not a positive leakage"
        }
        if {$power > [dict get $limits leakage_nw]} {
            error "$where: [format %.6g $power] nW is above [dict get $limits leakage_nw] nW"
        }
        set want [expr {[evaluate [dict get $spec function] $levels] ? $vdd : 0.0}]
        set level [dict get $values s${code}_v]
        if {abs($level - $want) > [dict get $limits settle] * $vdd} {
            error "$where: output at [format %.4g $level] V, not at the function's [format %g $want] V"
        }
        dict set states [levels_key $inputs $levels] [list $levels $power $current]
    }
    return $states
}

# Table values of one arc point, in ns, pJ and pF, after the limits.
# LEAKS maps a state key to its leakage current in A.
proc char::point_values {where spec corner point values prefix leaks} {
    variable limits
    set vdd [dict get $corner vdd]
    set pin [dict get $point pin]
    set inputs [dict get $spec inputs]
    set levels [dict get $point levels]
    set load [expr {[dict get $point load] * 1e-12}]
    set ramp [dict get $point ramp]
    set time0 [dict get $point t0]
    set time1 [dict get $point t1]
    set time2 [dict get $point t2]
    set settle [expr {[dict get $limits settle] * $vdd}]
    foreach name {d1 d2 t1 t2 e1 e2 q1 q2 v0 v1 v2} {
        set $name [dict get $values ${prefix}_$name]
    }
    set half [expr {$time1 - $time0}]

    # every half must end at its rail
    set low_state [dict merge $levels [list $pin 0]]
    set high_state [dict merge $levels [list $pin 1]]
    set rail_low [expr {[evaluate [dict get $spec function] $low_state] ? $vdd : 0.0}]
    set rail_high [expr {[evaluate [dict get $spec function] $high_state] ? $vdd : 0.0}]
    foreach level [list $v0 $v1 $v2] want [list $rail_low $rail_high $rail_low] \
            at {"at the start" "at the end of the first half" "at the end of the second half"} {
        if {abs($level - $want) > $settle} {
            error "$where: output at [format %.4g $level] V $at, more than\
                [dict get $limits settle] of VDD from [format %g $want] V (did not settle)"
        }
    }

    set result {}
    foreach half_index {1 2} start [list $time0 $time1] stop [list $time1 $time2] \
            from [list $v0 $v1] to [list $v1 $v2] \
            before [list $low_state $high_state] after [list $high_state $low_state] {
        set delay [expr {[set d$half_index] * 1e9}]
        set transition [expr {[set t$half_index] * 1e9}]
        if {$delay <= -$ramp / 2.0 || $delay >= $half} {
            error "$where: delay of half $half_index is [format %.4g $delay] ns, outside\
                (-[format %.4g [expr {$ramp / 2.0}]], [format %.4g $half]) ns"
        }
        if {$transition <= 0 || $transition >= $half} {
            error "$where: transition of half $half_index is [format %.4g $transition] ns, outside\
                (0, [format %.4g $half]) ns"
        }

        # energy from the supplies, less the load's share and leakage
        set cross [expr {($start + $ramp / 2.0 + $delay) * 1e-9}]
        set leak_before [lindex [dict get $leaks [levels_key $inputs $before]] 2]
        set leak_after [lindex [dict get $leaks [levels_key $inputs $after]] 2]
        set leak_energy [expr {$vdd * ($leak_before * ($cross - $start * 1e-9) \
            + $leak_after * ($stop * 1e-9 - $cross))}]
        set supply [expr {-$vdd * [set e$half_index]}]
        set load_energy [expr {$to > $from ? $load * $vdd * ($to - $from) : 0.0}]
        set energy [expr {($supply - $load_energy - $leak_energy) * 1e12}]

        set edge [dict get $point edge$half_index]
        dict set result cell_$edge $delay
        dict set result ${edge}_transition $transition
        dict set result ${edge}_power $energy
    }
    if {[dict get $result rise_power] + [dict get $result fall_power] < 0} {
        error "$where: rise and fall energy sum to\
            [format %.4g [expr {[dict get $result rise_power] + [dict get $result fall_power]}]] pJ, below zero"
    }

    # input charge over the swing
    set rise_capacitance [expr {-$q1 / $vdd * 1e12}]
    set fall_capacitance [expr {$q2 / $vdd * 1e12}]
    foreach value [list $rise_capacitance $fall_capacitance] edge {rise fall} {
        if {$value <= 0 || $value >= [dict get $limits capacitance_pf]} {
            error "$where: $edge capacitance of $pin is [format %.4g $value] pF, outside\
                (0, [dict get $limits capacitance_pf]) pF"
        }
    }
    dict set result rise_capacitance $rise_capacitance
    dict set result fall_capacitance $fall_capacitance
    return $result
}

# The slowest side state at each point: every quantity takes the greatest
# value over the states that the arc allows.
proc char::worst {per_side} {
    set worst {}
    foreach result $per_side {
        dict for {name value} $result {
            if {![dict exists $worst $name] || $value > [dict get $worst $name]} {
                dict set worst $name $value
            }
        }
    }
    return $worst
}

# Liberty interpolates linearly between index points. A candidate midpoint
# is kept where that interpolation misses the simulated value by more than
# the bend limit in any timing table. GRID maps "i,j" to a point's values.
proc char::bent {value low high fraction} {
    variable limits
    set guess [expr {$low + ($high - $low) * $fraction}]
    set miss [expr {abs($value - $guess)}]
    return [expr {$miss > max([dict get $limits bend_fraction] * abs($value), [dict get $limits bend_ns])}]
}

proc char::choose_index {grid slews loads} {
    set base_j {}
    for {set j 0} {$j < [llength $loads]} {incr j 2} {
        lappend base_j $j
    }

    # axis passes, then centres, until no centre bends
    set forced_i {}
    set forced_j {}
    while 1 {
        set across [lsort -integer -unique [concat $base_j $forced_j]]
        set chosen_i [kept_points $grid $slews $across slew $forced_i]
        set chosen_j [kept_points $grid $loads $chosen_i load $forced_j]
        lassign [bent_centres $grid $slews $loads $chosen_i $chosen_j] centre_i centre_j
        if {[llength $centre_i] == 0} {
            return [list $chosen_i $chosen_j]
        }
        set forced_i [lsort -integer -unique [concat $forced_i $centre_i]]
        set forced_j [lsort -integer -unique [concat $forced_j $centre_j]]
    }
}

# Indexes kept along one axis: every even one (the kit's), every one in
# FORCED, and every odd midpoint that bends at one of ACROSS, the indexes
# kept on the other axis
proc char::kept_points {grid values across axis forced} {
    variable tables
    set kept {}
    for {set k 0} {$k < [llength $values]} {incr k} {
        if {$k % 2 == 0 || $k in $forced} {
            lappend kept $k
            continue
        }
        set fraction [fraction $values $k]
        set bends 0
        foreach other $across {
            foreach table $tables {
                set keys {}
                foreach step {0 -1 1} {
                    set along [expr {$k + $step}]
                    lappend keys [expr {$axis eq "slew" ? "$along,$other" : "$other,$along"}]
                }
                lassign $keys middle low high
                if {[bent [grid_value $grid $middle $table] [grid_value $grid $low $table] \
                        [grid_value $grid $high $table] $fraction]} {
                    set bends 1
                }
            }
        }
        if {$bends} {
            lappend kept $k
        }
    }
    return $kept
}

# Held-out points missed ngspice past the bend limit where every axis
# midpoint was within it, so the centre of each cell two candidate steps
# wide is tested too, interpolated from the cell's four corners. Returns the
# bent centres' slew indexes and load indexes.
proc char::bent_centres {grid slews loads chosen_i chosen_j} {
    variable tables
    set centre_i {}
    set centre_j {}
    foreach i0 [lrange $chosen_i 0 end-1] i1 [lrange $chosen_i 1 end] {
        if {$i1 - $i0 != 2} {
            continue
        }
        set i [expr {$i0 + 1}]
        set slew_fraction [fraction $slews $i]
        foreach j0 [lrange $chosen_j 0 end-1] j1 [lrange $chosen_j 1 end] {
            if {$j1 - $j0 != 2} {
                continue
            }
            set j [expr {$j0 + 1}]
            set load_fraction [fraction $loads $j]
            set bends 0
            foreach table $tables {
                # bilinear: along slew at both loads, then along load
                set edges {}
                foreach edge [list $j0 $j1] {
                    set low [grid_value $grid $i0,$edge $table]
                    set high [grid_value $grid $i1,$edge $table]
                    lappend edges [expr {$low + ($high - $low) * $slew_fraction}]
                }
                if {[bent [grid_value $grid $i,$j $table] {*}$edges $load_fraction]} {
                    set bends 1
                }
            }
            if {$bends} {
                lappend centre_i $i
                lappend centre_j $j
            }
        }
    }
    return [list [lsort -integer -unique $centre_i] [lsort -integer -unique $centre_j]]
}

# Where candidate K lies between its neighbours, in their values
proc char::fraction {values k} {
    return [expr {([lindex $values $k] - [lindex $values $k-1]) \
        / ([lindex $values $k+1] - [lindex $values $k-1])}]
}

proc char::grid_value {grid key table} {
    if {![dict exists $grid $key $table]} {
        error "the grid has no $table at point $key"
    }
    set value [dict get $grid $key $table]
    if {![is_number $value]} {
        error "$table at point $key reads '$value', not a number"
    }
    return $value
}

# Largest load whose output transition stays within MAX at every input
# slew up to MAX, by linear interpolation, and never past the last load
proc char::max_capacitance {grid slews loads chosen_i chosen_j max} {
    set worst {}
    foreach j $chosen_j {
        set value 0.0
        foreach i $chosen_i {
            if {[lindex $slews $i] > $max} {
                continue
            }
            foreach table {rise_transition fall_transition} {
                set value [expr {max($value, [dict get $grid $i,$j $table])}]
            }
        }
        lappend worst $value
    }
    set previous_load ""
    foreach j $chosen_j value $worst {
        set load [lindex $loads $j]
        if {$value > $max} {
            if {$previous_load eq ""} {
                error "the output transition exceeds $max ns at the smallest load"
            }
            return [expr {$previous_load + ($load - $previous_load) \
                * ($max - $previous_value) / ($value - $previous_value)}]
        }
        set previous_load $load
        set previous_value $value
    }
    return $previous_load
}

# Rise and fall capacitance in pF of each pin of a power cell's
# capacitance deck. Returns pin -> {rise fall}.
proc char::pin_capacitances {cell corner_name corner deck values} {
    variable limits
    set vdd [dict get $corner vdd]
    set result {}
    dict for {index pin} [dict get $deck pins] {
        set where "$cell pin $pin at $corner_name"
        set pair {}
        foreach half {1 2} edge {rise fall} sign {-1 1} {
            set charge [expr {$sign * [dict get $values c${index}_q$half]}]
            set tail [expr {$sign * [dict get $values c${index}_r$half]}]
            set capacitance [expr {$charge / $vdd * 1e12}]
            if {$capacitance <= 0 || $capacitance >= [dict get $limits capacitance_pf]} {
                error "$where: $edge capacitance is [format %.4g $capacitance] pF, outside\
                    (0, [dict get $limits capacitance_pf]) pF"
            }
            if {abs($tail) > [dict get $limits charge_tail] * $charge} {
                error "$where: the last [dict get $deck tail] ns of the $edge half carry\
                    [format %.3g [expr {100.0 * abs($tail) / $charge}]]% of its charge, more than\
                    [format %g [expr {100 * [dict get $limits charge_tail]}]]% (the pin did not settle)"
            }
            lappend pair $capacitance
        }
        dict set result $pin $pair
    }
    return $result
}
