#!/usr/bin/env tclsh
# Writes the page that sets our cells beside the kit's at the characteriser's
# probe point, from the bench summary of char/char.tcl, the kit's own Liberty
# and our LEF.

package require Tcl 8.6
package require cmdline

set char_dir [file dirname [file normalize [info script]]]
foreach part {table logic liberty specify} {
    source [file join $char_dir $part.tcl]
}

namespace eval compare {
    # each of our cells and the kit cell it stands beside, from the table
    variable pairs {}
    dict for {cell spec} $char::cells {
        if {[dict exists $spec reference]} {
            dict set pairs [dict get $spec reference] $cell
        }
    }
    unset cell spec
    variable library sky130_fd_sc_hd
    variable arc_figures {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    variable timing_figures {cell_rise cell_fall rise_transition fall_transition}
}

proc compare::fail {message} {
    throw COMPARE $message
}

proc compare::read_text {path what} {
    try {
        return [specify::read_text $path $what]
    } trap SPECIFY message {
        fail $message
    }
}

proc compare::positive {value what} {
    if {$value <= 0} {
        fail "$what is $value, not above zero"
    }
    return $value
}

# Input states

# when text, pins in input order
proc compare::state_key {text inputs} {
    set levels {}
    foreach term [split [string map {" " ""} $text] &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> negation pin]} {
            fail "'$text' is not an input state"
        }
        if {$pin ni $inputs} {
            fail "'$text' names $pin, which is not an input"
        }
        if {[dict exists $levels $pin]} {
            fail "'$text' names $pin twice"
        }
        dict set levels $pin [expr {$negation eq "" ? 1 : 0}]
    }
    if {[dict size $levels] != [llength $inputs]} {
        fail "'$text' does not give every input a level"
    }
    set ordered {}
    foreach pin $inputs {
        dict set ordered $pin [dict get $levels $pin]
    }
    return [char::when_text $ordered]
}

# all states, low to high
proc compare::all_states {inputs} {
    return [lmap levels [char::vectors $inputs] {char::when_text $levels}]
}

proc compare::state_levels {key} {
    set levels {}
    foreach term [split $key &] {
        if {[string index $term 0] eq "!"} {
            dict set levels [string range $term 1 end] 0
        } else {
            dict set levels $term 1
        }
    }
    return $levels
}

# Bench summary

# cell -> corner -> {arcs {pin {figure value}} leakage {state value}}
proc compare::read_summary {path cells corners slew load} {
    variable arc_figures
    set text [read_text $path "summary"]
    set figures {}
    set seen {}
    set probe ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$probe eq "" && [regexp {^# probe point: input slew (\S+) ns, load (\S+) pF,} \
                    $line -> probe_slew probe_load]} {
                set probe [list $probe_slew $probe_load]
            }
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 5} {
            fail "$where has [llength $fields] tab-separated fields, not 5: '$line'"
        }
        lassign $fields cell corner arc figure value
        if {![dict exists $cells $cell]} {
            fail "$where names cell '$cell', which is not compared"
        }
        if {$corner ni $corners} {
            fail "$where names corner '$corner', which is not compared"
        }
        try {
            set value [specify::number $value]
        } trap SPECIFY message {
            fail "$where, $figure of $cell $arc at $corner: $message"
        }
        set inputs [dict get $cells $cell]
        if {$figure in $arc_figures || $figure eq "capacitance"} {
            if {$arc ni $inputs} {
                fail "$where names arc '$arc', which is not an input of $cell"
            }
            set key [list arcs $arc $figure]
        } elseif {$figure eq "leakage_nw"} {
            try {
                set state [state_key $arc $inputs]
            } trap COMPARE message {
                fail "$where: $message"
            }
            set key [list leakage $state]
        } else {
            fail "$where has figure '$figure', which is not compared"
        }
        if {$figure ni {rise_power fall_power} && $value <= 0} {
            fail "$where, $figure of $cell $arc at $corner: $value is not above zero"
        }
        if {[dict exists $seen $cell $corner {*}$key]} {
            fail "$where gives $figure of $cell $arc at $corner again\
                (first on line [dict get $seen $cell $corner {*}$key])"
        }
        dict set seen $cell $corner {*}$key $number
        dict set figures $cell $corner {*}$key $value
    }

    if {$probe eq ""} {
        fail "$path has no probe point line"
    }
    lassign $probe probe_slew probe_load
    if {$probe_slew != $slew || $probe_load != $load} {
        fail "$path was taken at input slew $probe_slew ns and load $probe_load pF,\
            not at $slew ns and $load pF"
    }

    dict for {cell inputs} $cells {
        foreach corner $corners {
            foreach pin $inputs {
                foreach figure [list {*}$arc_figures capacitance] {
                    if {![dict exists $figures $cell $corner arcs $pin $figure]} {
                        fail "$path has no $figure of $cell $pin at $corner"
                    }
                }
            }
            foreach state [all_states $inputs] {
                if {![dict exists $figures $cell $corner leakage $state]} {
                    fail "$path has no leakage_nw of $cell in state $state at $corner"
                }
            }
        }
    }
    return $figures
}

# Kit Liberty

proc compare::quote_pattern {text} {
    regsub -all {[][\\^$.|?*+(){}]} $text {\\&} quoted
    return $quoted
}

# brace closing the group at OPEN
proc compare::group_end {text open} {
    set depth 0
    set position $open
    while {[regexp -start $position -indices {[{}"]|/\*} $text match]} {
        set at [lindex $match 0]
        switch -- [string index $text $at] {
            "\{" {
                incr depth
                set position [expr {$at + 1}]
            }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $at
                }
                set position [expr {$at + 1}]
            }
            "\"" {
                set close [string first "\"" $text $at+1]
                if {$close < 0} {
                    break
                }
                set position [expr {$close + 1}]
            }
            default {
                set close [string first "*/" $text $at+2]
                if {$close < 0} {
                    break
                }
                set position [expr {$close + 2}]
            }
        }
    }
    return -1
}

# The library group with its header and the named cells only, since the
# parser takes about 16 s over a whole kit file
proc compare::read_kit {path names} {
    set text [read_text $path "Liberty"]
    set cell_start {\n[ \t]*cell[ \t]*\([ \t]*}
    if {![regexp -indices $cell_start $text first]} {
        fail "$path holds no cell"
    }
    set parts [list [string range $text 0 [lindex $first 0]]]
    foreach name $names {
        set pattern "$cell_start\"?[quote_pattern $name]\"?\[ \t\]*\\)\[ \t\]*\\\{"
        set found [regexp -all -indices -inline $pattern $text]
        if {[llength $found] == 0} {
            fail "$path: cell $name is not in the Liberty file"
        }
        if {[llength $found] > 1} {
            fail "$path: cell $name is defined [llength $found] times"
        }
        lassign [lindex $found 0] start open
        set close [group_end $text $open]
        if {$close < 0} {
            fail "$path: the group of cell $name is not closed"
        }
        lappend parts [string range $text $start+1 $close]
    }
    lappend parts "\n\}\n"
    try {
        set body [specify::parse [join $parts \n]]
    } trap SPECIFY message {
        fail "$path, header or cells [join $names {, }]: $message"
    }
    set libraries [specify::statements $body group library]
    if {[llength $libraries] != 1} {
        fail "$path holds [llength $libraries] library groups, not one"
    }
    return [lindex $libraries 0]
}

proc compare::check_units {library} {
    foreach {name wanted} {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW} {
        set value [specify::at_most_once $library $name]
        if {$value ne $wanted} {
            fail "$name is '$value', not $wanted"
        }
    }
    set units [specify::statements [dict get $library body] complex capacitive_load_unit]
    if {[llength $units] != 1} {
        fail "capacitive_load_unit is given [llength $units] times, not once"
    }
    lassign [dict get [lindex $units 0] arguments] scale kind
    if {[string tolower $kind] ne "pf" || [specify::number $scale] != 1} {
        fail "capacitive_load_unit is $scale $kind, not 1 pF"
    }
}

proc compare::single {group name} {
    set values [specify::attribute $group $name]
    if {[llength $values] != 1} {
        fail "$name is given [llength $values] times, not once"
    }
    return [lindex $values 0]
}

# the one group for PIN
proc compare::related {parent name pin} {
    set found {}
    foreach group [specify::children $parent $name] {
        if {[specify::attribute $group related_pin] eq [list $pin]} {
            if {[specify::attribute $group when] ne ""} {
                fail "a $name group with when is not supported"
            }
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] $name groups, not one"
    }
    return [lindex $found 0]
}

proc compare::lookup {group name templates slew load} {
    set tables [specify::children $group $name]
    if {[llength $tables] != 1} {
        fail "$name is given [llength $tables] times, not once"
    }
    try {
        lassign [specify::table [lindex $tables 0] $templates] slews loads rows
        return [specify::interpolate $slews $loads $rows $slew $load]
    } trap SPECIFY message {
        fail "$name: $message"
    }
}

# figures of one kit cell
proc compare::kit_cell {library name inputs slew load} {
    variable timing_figures
    try {
        check_units $library
    } trap SPECIFY message {
        fail "library: $message"
    }
    set cell [specify::find_cell $library $name]
    set templates [specify::templates $library]
    try {
        set area [positive [specify::number [single $cell area]] area]
    } trap COMPARE message {
        fail "cell $name: $message"
    }

    set capacitances {}
    set found_inputs {}
    set outputs {}
    set input_power {}
    foreach pin [specify::children $cell pin] {
        foreach pin_name [dict get $pin arguments] {
            switch -- [specify::attribute $pin direction] {
                input {
                    lappend found_inputs $pin_name
                    dict set capacitances $pin_name [single $pin capacitance]
                    if {[llength [specify::children $pin internal_power]]} {
                        lappend input_power $pin_name
                    }
                }
                output {
                    lappend outputs $pin_name
                    set output $pin
                }
            }
        }
    }
    if {[lsort $found_inputs] ne [lsort $inputs]} {
        fail "cell $name has inputs '[join $found_inputs {, }]', not '[join $inputs {, }]'"
    }
    if {[llength $outputs] != 1} {
        fail "cell $name has [llength $outputs] outputs, not one"
    }

    set arcs {}
    foreach input $inputs {
        set place "cell $name, pin [lindex $outputs 0] from $input"
        try {
            set timing [related $output timing $input]
            foreach figure $timing_figures {
                set value [lookup $timing $figure $templates $slew $load]
                dict set arcs $input $figure [positive $value $figure]
            }
            set power [related $output internal_power $input]
            foreach figure {rise_power fall_power} {
                dict set arcs $input $figure [lookup $power $figure $templates $slew $load]
            }
        } trap COMPARE message {
            fail "$place: $message"
        }
        set capacitance [specify::number [dict get $capacitances $input]]
        dict set arcs $input capacitance [positive $capacitance "capacitance of $name $input"]
    }

    set leakage {}
    foreach group [specify::children $cell leakage_power] {
        try {
            set state [state_key [single $group when] $inputs]
            set value [specify::number [single $group value]]
        } trap COMPARE message {
            fail "cell $name, leakage_power: $message"
        }
        if {[dict exists $leakage $state]} {
            fail "cell $name gives leakage_power for $state twice"
        }
        dict set leakage $state [positive $value "leakage_power of $name in $state"]
    }
    foreach state [all_states $inputs] {
        if {![dict exists $leakage $state]} {
            fail "cell $name has no leakage_power for $state"
        }
    }
    return [dict create area $area arcs $arcs leakage $leakage input_power $input_power]
}

# Page

proc compare::significant {value} {
    if {$value == 0} {
        return 0
    }
    set decimals [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format %.*f $decimals $value]
}

proc compare::picoseconds {value} {
    return [format %.1f [expr {$value * 1000.0}]]
}

proc compare::mean {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $values]}]
}

# mean, largest state, largest
proc compare::leakage_summary {leakage} {
    set largest ""
    dict for {state value} $leakage {
        if {$largest eq "" || $value > [lindex $largest 1]} {
            set largest [list $state $value]
        }
    }
    return [list [mean [dict values $leakage]] {*}$largest]
}

proc compare::row {cell arc source area figures leakage} {
    variable timing_figures
    set texts [list $cell $arc $source [format %.4f $area]]
    foreach figure $timing_figures {
        lappend texts [picoseconds [dict get $figures $figure]]
    }
    lappend texts [significant [expr {[figure $figures energy] * 1000.0}]]
    lappend texts [significant [expr {[dict get $figures capacitance] * 1000.0}]]
    lassign [leakage_summary $leakage] mean state largest
    lappend texts [significant [expr {$mean * 1000.0}]] \
        "[significant [expr {$largest * 1000.0}]] ($state)"
    return $texts
}

proc compare::list_table {header rows widths} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths]" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach text $row {
            lappend lines "   [expr {$first ? "*" : " "}] - $text"
            set first 0
        }
    }
    return $lines
}

proc compare::wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 79} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    lappend lines $line
    return $lines
}

proc compare::paragraph {text} {
    return [list {*}[wrap $text] ""]
}

proc compare::heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

# "3 to 6% shorter" and the like
proc compare::spread {percents less more} {
    set low [expr {round([tcl::mathfunc::min {*}$percents])}]
    set high [expr {round([tcl::mathfunc::max {*}$percents])}]
    if {$low == 0 && $high == 0} {
        return "the same to within 1%"
    }
    if {$low >= 0} {
        return "[expr {$low == $high ? $high : "$low to $high"}]% $more"
    }
    if {$high <= 0} {
        return "[expr {$low == $high ? -$low : "[expr {-$high}] to [expr {-$low}]"}]% $less"
    }
    return "between [expr {-$low}]% $less and $high% $more"
}

proc compare::ratio_text {value} {
    return [expr {$value >= 10 ? [format %.0f $value] : [format %.1f $value]}]
}

proc compare::ratio_spread {ratios} {
    set low [ratio_text [tcl::mathfunc::min {*}$ratios]]
    set high [ratio_text [tcl::mathfunc::max {*}$ratios]]
    return [expr {$low eq $high ? "$low times" : "$low to $high times"}]
}

proc compare::and_list {items} {
    if {[llength $items] < 2} {
        return [lindex $items 0]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# ours against the kit's, in percent
proc compare::differences {summary corner figure} {
    variable pairs
    set percents {}
    foreach {ours theirs} $pairs {
        foreach pin [dict get $char::cells $ours inputs] {
            set mine [dict get $summary $ours $corner arcs $pin]
            set other [dict get $summary $theirs $corner arcs $pin]
            lappend percents [expr {([figure $mine $figure] / [figure $other $figure] - 1.0) * 100.0}]
        }
    }
    return $percents
}

proc compare::figure {figures name} {
    if {$name eq "energy"} {
        return [expr {([dict get $figures rise_power] + [dict get $figures fall_power]) / 2.0}]
    }
    return [dict get $figures $name]
}

# leakage ratios, output at OUTPUT
proc compare::leakage_ratios {summary corner output} {
    variable pairs
    set ratios {}
    foreach {ours theirs} $pairs {
        set function [dict get $char::cells $ours function]
        foreach state [all_states [dict get $char::cells $ours inputs]] {
            if {[char::evaluate $function [state_levels $state]] == $output} {
                lappend ratios [expr {[dict get $summary $ours $corner leakage $state] \
                    / [dict get $summary $theirs $corner leakage $state]}]
            }
        }
    }
    return $ratios
}

# sentences from the same figures
proc compare::findings {summary kit corners} {
    variable pairs
    variable timing_figures
    set sentences {}

    foreach corner $corners {
        set parts {}
        foreach {figure name less more} {
                cell_rise "our cell_rise is" shorter longer
                cell_fall "our cell_fall" shorter longer
                energy "our energy per transition" less more
                capacitance "our input capacitance" less more} {
            lappend parts "$name [spread [differences $summary $corner $figure] $less $more]"
        }
        lappend sentences "At $corner [lindex $parts 0] than that of the kit's cells in the\
            same decks, [and_list [lrange $parts 1 end]]."
    }

    foreach {output where who} {
            0 "the output low, where the pfets are off" "our standard-Vt pfets leak"
            1 "the output high, where the nfets are off" "our lvt nfets leak"} {
        set theirs [expr {$output ? "the kit's nfets" : "the kit's hvt pfets"}]
        set parts {}
        foreach corner $corners {
            set spread [ratio_spread [leakage_ratios $summary $corner $output]]
            if {[llength $parts] == 0} {
                lappend parts "$spread as much as $theirs at $corner"
            } else {
                lappend parts "$spread as much at $corner"
            }
        }
        lappend sentences "With $where, $who [join $parts {, and }]."
    }

    # the kit's Liberty against our decks on the kit's cells
    set worst {timing 0.0 energy 0.0 capacitance 0.0}
    set leak_parts {}
    foreach corner $corners {
        set ratios {}
        foreach theirs [dict values $pairs] {
            foreach pin [dict get $char::cells $theirs inputs] {
                set simulated [dict get $summary $theirs $corner arcs $pin]
                set liberty [dict get $kit $corner $theirs arcs $pin]
                foreach figure [list {*}$timing_figures energy capacitance] {
                    set group [expr {$figure in $timing_figures ? "timing" : $figure}]
                    set percent [expr {abs([figure $simulated $figure] / [figure $liberty $figure] - 1.0) * 100.0}]
                    dict set worst $group [expr {max([dict get $worst $group], $percent)}]
                }
            }
            set simulated [lindex [leakage_summary [dict get $summary $theirs $corner leakage]] 0]
            set liberty [lindex [leakage_summary [dict get $kit $corner $theirs leakage]] 0]
            lappend ratios [expr {$liberty / $simulated}]
        }
        set spread [ratio_spread $ratios]
        if {[llength $leak_parts] == 0} {
            lappend leak_parts "$spread our figure at $corner"
        } else {
            lappend leak_parts "$spread at $corner"
        }
    }
    lappend sentences "On the kit's own cells, our decks and the kit's Liberty differ by up to\
        [format %.0f [dict get $worst timing]]% in delay and transition,\
        [format %.0f [dict get $worst energy]]% in energy and\
        [format %.0f [dict get $worst capacitance]]% in input capacitance."
    lappend sentences "The kit's Liberty gives its cells a mean leakage of\
        [and_list $leak_parts], so the leakage ratios above set our decks against our\
        decks, not against the kit's Liberty."
    return $sentences
}

proc compare::page {summary kit corners cells areas inputs_shown options} {
    variable pairs
    set kit_names [dict values $pairs]
    set ours [dict keys $pairs]
    set lines [list \
        ".. Generated by char/compare.tcl. Edit the script, not this page." "" \
        {*}[heading "Our cells beside the kit's" =]]

    lappend lines {*}[paragraph "[and_list $ours] pull down through nfet_01v8_lvt of\
        W 0.5 and pull up through pfet_01v8 of W 0.675. The kit's [and_list $kit_names]\
        use nfet_01v8 of W 0.65 and pfet_01v8_hvt of W 1.0. This page sets them side\
        by side at one point of their tables, an input slew of $specify::slew ns into\
        a load of $specify::load pF."]

    lappend lines {*}[heading "The bench run" -]
    lappend lines {*}[paragraph "On [dict get $options date], ``make bench-char`` extracted\
        all four cells with ``signoff extract`` (signoff [dict get $options signoff]) and ran\
        our characteriser once on the four netlists with the same decks:"]
    lappend lines "::" "" \
        "    tclsh char/char.tcl -runs build/bench/kit -summary build/bench/compare.tsv \\" \
        "        -cells \"[join [concat $ours $kit_names]]\"" ""
    lappend lines {*}[paragraph "It ended with \"[dict get $options closing]\". Our\
        decks measure each figure as the Measurements section of Characterisation\
        describes, with a straight input ramp and in the slowest side state. The kit\
        Liberty rows interpolate the kit's own tables bilinearly at the same point. We give the energy per transition as the mean of\
        rise_power and fall_power, because the kit's tables count part of the load's\
        charging energy on the rising edge and take it off the falling one, so their\
        edges do not compare one by one with ours."]

    set notes {}
    foreach name $kit_names {
        foreach corner $corners {
            set pins [dict get $kit $corner $name input_power]
            if {[llength $pins]} {
                dict set notes $name $pins
            }
        }
    }
    dict for {name pins} $notes {
        lappend lines {*}[paragraph "The kit's Liberty also gives [and_list $pins] of\
            $name an internal power of their own, which the table leaves out."]
    }
    lappend lines {*}[paragraph "Leakage is given as the mean over the input states and\
        as the largest state, which is named beside its figure."]

    set header {Cell Arc Source "Area (um2)" "cell_rise (ps)" "cell_fall (ps)" \
        "rise_transition (ps)" "fall_transition (ps)" "Energy (fJ)" \
        "Input capacitance (fF)" "Leakage, mean (pW)" "Leakage, largest (pW)"}
    foreach corner $corners {
        set spec [dict get $char::corners $corner]
        lappend lines {*}[heading "$corner ([dict get $spec process], [dict get $spec vdd] V,\
            [dict get $spec temp] C)" -]
        set rows {}
        foreach {mine theirs} $pairs {
            foreach {cell source} [list $mine simulated $theirs simulated $theirs "kit Liberty"] {
                foreach pin [dict get $cells $cell] {
                    if {$source eq "kit Liberty"} {
                        set figures [dict get $kit $corner $cell arcs $pin]
                        set leakage [dict get $kit $corner $cell leakage]
                    } else {
                        set figures [dict get $summary $cell $corner arcs $pin]
                        set leakage [dict get $summary $cell $corner leakage]
                    }
                    lappend rows [row $cell $pin $source [dict get $areas $cell] $figures $leakage]
                }
            }
        }
        lappend lines {*}[list_table $header $rows {16 4 9 7 7 7 8 8 7 8 8 11}] ""
    }

    lappend lines {*}[heading "What the figures show" -]
    foreach sentence [findings $summary $kit $corners] {
        lappend lines {*}[paragraph $sentence]
    }

    lappend lines {*}[heading "Source of this page" -]
    lappend lines {*}[paragraph "char/compare.tcl writes this page from\
        [and_list $inputs_shown]."]
    return [join [lrange $lines 0 end-1] \n]\n
}

# Command line

# A path under the kit's root, written from $PDK_ROOT so that the page
# does not change with the machine
proc compare::shown {path} {
    if {[info exists ::env(PDK_ROOT)]} {
        set root [string trimright $::env(PDK_ROOT) /]
        if {$root ne "" && [string first $root/ $path] == 0} {
            return "\$PDK_ROOT[string range $path [string length $root] end]"
        }
    }
    return $path
}

proc compare::run {options} {
    variable pairs
    variable library

    if {![regexp {^[0-9]{4}-[0-9]{2}-[0-9]{2}$} [dict get $options date]]} {
        fail "-date '[dict get $options date]' is not a date such as 2026-12-19"
    }
    if {![regexp {^[0-9][0-9A-Za-z.]*$} [dict get $options signoff]]} {
        fail "-signoff '[dict get $options signoff]' is not a signoff version such as 1.6c"
    }
    if {![regexp {^char: [0-9]+ decks on [0-9]+ workers in [0-9.]+ s$} [dict get $options closing]]} {
        fail "-closing '[dict get $options closing]' is not the characteriser's last line,\
            such as 'char: 20 decks on 8 workers in 93.1 s'"
    }
    set kit_folder [dict get $options kit]
    if {$kit_folder eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "give -kit, or set PDK_ROOT"
        }
        set kit_folder [file join $::env(PDK_ROOT) sky130A libs.ref $library lib]
    }
    set corners [dict get $options corners]
    if {$corners eq ""} {
        set corners [dict keys $char::corners]
    }
    foreach corner $corners {
        if {![dict exists $char::corners $corner]} {
            fail "no corner $corner in the characteriser's table"
        }
    }

    set cells {}
    dict for {ours theirs} $pairs {
        foreach cell [list $ours $theirs] {
            dict set cells $cell [dict get $char::cells $cell inputs]
        }
    }
    set summary_path [dict get $options summary]
    set summary [read_summary $summary_path $cells $corners $specify::slew $specify::load]
    set inputs_shown [list $summary_path]

    set areas {}
    dict for {ours theirs} $pairs {
        set lef [file join [dict get $options views] $ours $ours.lef]
        try {
            dict set areas $ours [char::lef_area $lef $ours]
        } on error message {
            fail $message
        }
        lappend inputs_shown $lef
    }

    set kit {}
    foreach corner $corners {
        set path [file join $kit_folder ${library}__$corner.lib]
        set parsed [read_kit $path [dict values $pairs]]
        foreach name [dict values $pairs] {
            try {
                set figures [kit_cell $parsed $name [dict get $cells $name] \
                    $specify::slew $specify::load]
            } trap COMPARE message {
                fail "$path: $message"
            } trap SPECIFY message {
                fail "$path: $message"
            }
            dict set kit $corner $name $figures
            set area [dict get $figures area]
            if {[dict exists $areas $name] && [dict get $areas $name] != $area} {
                fail "$path gives $name an area of $area um2, against\
                    [dict get $areas $name] um2 at another corner"
            }
            dict set areas $name $area
        }
        lappend inputs_shown "``[shown $path]``"
    }

    set text [page $summary $kit $corners $cells $areas $inputs_shown $options]
    set output [dict get $options out]
    file mkdir [file dirname $output]
    set handle [open $output.partial w]
    fconfigure $handle -translation binary
    puts -nonewline $handle $text
    close $handle
    file rename -force $output.partial $output
}

proc compare::main {arguments} {
    set specification {
        {summary.arg build/bench/compare.tsv "probe-point figures written by char/char.tcl -summary"}
        {kit.arg "" "folder of the kit's Liberty (default: under PDK_ROOT)"}
        {views.arg cells "folder of our cell views, for the area"}
        {out.arg doc/kit_comparison.rst "page to write"}
        {corners.arg "" "corners (default: all of the characteriser's)"}
        {date.arg "" "date of the bench run"}
        {signoff.arg "" "signoff version that extracted the netlists"}
        {closing.arg "" "last line that the characteriser printed"}
    }
    set usage "tclsh char/compare.tcl ?options?"
    try {
        array set option [::cmdline::getoptions arguments $specification $usage]
    } trap {CMDLINE USAGE} message {
        puts stderr $message
        return 2
    } trap CMDLINE message {
        puts stderr "compare: $message"
        return 2
    }
    if {[llength $arguments]} {
        puts stderr "compare: unexpected arguments: $arguments"
        return 2
    }
    try {
        run [array get option]
    } trap COMPARE message {
        puts stderr "compare: $message"
        return 1
    } trap SPECIFY message {
        puts stderr "compare: $message"
        return 1
    }
    return 0
}

if {[info script] eq $argv0} {
    exit [compare::main $argv]
}
