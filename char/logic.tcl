# Cell functions: evaluation, arc senses and side-state checks

namespace eval char {}

# Evaluate a Liberty-style function (! & | ^ and parentheses) for a dict of
# pin levels, each 0 or 1.
proc char::evaluate {function levels} {
    set expression $function
    dict for {pin level} $levels {
        regsub -all "\\m${pin}\\M" $expression $level expression
    }
    if {[regexp {[A-Za-z_]} $expression]} {
        error "function '$function' names a pin with no level in {$levels}"
    }
    if {![regexp {^[01!&|^()\s]+$} $expression]} {
        error "function '$function' holds an operator outside ! & | ^"
    }
    set expression [string map {& && | ||} $expression]
    if {[catch {expr "!!($expression)"} value]} {
        error "function '$function' does not parse: $value"
    }
    return $value
}

# Every vector of PINS as a dict of levels, all low first and all high
# last, the first pin being the most significant
proc char::vectors {pins} {
    set count [llength $pins]
    set vectors {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set levels [lindex $pins $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend vectors $levels
    }
    return $vectors
}

# Every level of the other inputs under which PIN changes the output
proc char::sensitising {function inputs pin} {
    set states {}
    foreach levels [vectors [lsearch -all -inline -exact -not $inputs $pin]] {
        set low [evaluate $function [dict merge $levels [list $pin 0]]]
        set high [evaluate $function [dict merge $levels [list $pin 1]]]
        if {$low != $high} {
            lappend states $levels
        }
    }
    return $states
}

# positive_unate or negative_unate over the given side states
proc char::sense {function pin sides} {
    set senses {}
    foreach levels $sides {
        set high [evaluate $function [dict merge $levels [list $pin 1]]]
        set low [evaluate $function [dict merge $levels [list $pin 0]]]
        if {$high == $low} {
            error "side state {$levels} does not pass $pin to the output of '$function'"
        }
        lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
    }
    set senses [lsort -unique $senses]
    if {[llength $senses] != 1} {
        error "arc from $pin is not unate under '$function': non-unate arcs are not supported"
    }
    return [lindex $senses 0]
}

proc char::sorted_levels {levels} {
    set sorted {}
    foreach key [lsort [dict keys $levels]] {
        dict set sorted $key [dict get $levels $key]
    }
    return $sorted
}

# The table's side states must be exactly those that pass the pin. Both
# sides are compared sorted by pin, whatever the order of the inputs.
proc char::check_sides {cell function inputs pin sides} {
    set wanted [lmap levels [sensitising $function $inputs $pin] {sorted_levels $levels}]
    set normal {}
    foreach levels $sides {
        set sorted [sorted_levels $levels]
        if {[lsort [dict keys $sorted]] ne [lsort [lsearch -all -inline -exact -not $inputs $pin]]} {
            error "$cell: arc $pin: side state {$levels} must give a level to every other input"
        }
        lappend normal $sorted
    }
    foreach levels $normal {
        if {$levels ni $wanted} {
            error "$cell: arc $pin: side state {$levels} does not pass $pin to the output"
        }
    }
    foreach levels $wanted {
        if {$levels ni $normal} {
            error "$cell: arc $pin: side state {$levels} passes $pin but the table omits it"
        }
    }
    sense $function $pin $sides
}

# Liberty `when` text for a dict of levels, such as A&!B
proc char::when_text {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}
