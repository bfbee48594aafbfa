# The walk's noise margins, read from made-up transfer curves

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches walk.tcl]

set cases [file join $root tests cases margins]

# A transfer curve from 0 V in steps of STEP, starting at HIGH and falling
# by each of SLOPES in turn, as the table of a sweep
proc curve {slopes {high 1.5} {step 0.1}} {
    set inputs [list 0.0]
    set outputs [list $high]
    foreach slope $slopes {
        lappend inputs [expr {[lindex $inputs end] + $step}]
        lappend outputs [expr {[lindex $outputs end] + $slope * $step}]
    }
    dict create sweep $inputs stage $outputs
}

# A file of tests/cases/margins without its first line, which says that it
# is made up
proc made_up {name} {
    set text [walk::read_text [file join $::cases $name]]
    string range $text [expr {[string first \n $text] + 1}] end
}

proc rounded {margins} {
    dict map {name value} $margins {format %.4f $value}
}

# The slope passes -1 halfway between the middles of the intervals either
# side of it, at 0.40 V and 0.70 V: NML = 0.40 - 0.06 V, NMH = 1.5 - 0.70 V
test margins-read-1 {the unity-gain points and the levels at the sweep's ends of a made-up curve} -body {
    rounded [walk::noise_margins [curve {0 0 -0.2 -0.6 -1.4 -10 -1.4 -0.6 -0.2 0}] made-up]
} -result {vil_v 0.4000 vih_v 0.7000 voh_v 1.5000 vol_v 0.0600 nml_mv 340.0000 nmh_mv 800.0000}

test margins-read-2 {a curve whose steepest slope is -0.99 has no unity-gain point} -body {
    walk::noise_margins [curve {0 -0.5 -0.99 -0.5 0}] made-up
} -returnCodes error -result {made-up: the slope never reaches -1 (steepest -0.99)}

# VIL = 0.15 + 0.5 / 0.51 * 0.1 V and VIH = 0.25 + 0.01 / 0.51 * 0.1 V
test margins-read-3 {a curve whose steepest slope is -1.01 has both, either side of one interval} -body {
    rounded [walk::noise_margins [curve {0 -0.5 -1.01 -0.5 0}] made-up]
} -result {vil_v 0.2480 vih_v 0.2520 voh_v 1.5000 vol_v 1.2990 nml_mv -1050.9608 nmh_mv 1248.0392}

# Two steep stretches: the lowest unity-gain point gives VIL and the
# highest gives VIH, whichever stretch comes first. Short stretch first:
# VIL = 0.15 + 0.1 / 1.5, VIH = 0.65 + 0.7 / 7.9; last: VIL = 0.25 +
# 0.09 / 7.9, VIH = 0.75 + 0.05 / 1.5.
test margins-read-4 {VIL from the first steep stretch when it is the short one} -body {
    rounded [walk::noise_margins [curve {0 0 -1.5 -0.1 -0.1 -8 -8 -0.1 -0.1 0} 1.8] made-up]
} -result {vil_v 0.2167 vih_v 0.7386 voh_v 1.8000 vol_v 0.0100 nml_mv 206.6667 nmh_mv 1061.3924}

test margins-read-5 {VIH from the last steep stretch when it is the short one} -body {
    rounded [walk::noise_margins [curve {0 -0.1 -0.1 -8 -8 -0.1 -0.1 -1.5 0 0} 1.8] made-up]
} -result {vil_v 0.2614 vih_v 0.7833 voh_v 1.8000 vol_v 0.0100 nml_mv 251.3924 nmh_mv 1016.6667}

test margins-read-6 {the output must fall across the sweep} -body {
    walk::noise_margins [curve {0 0.5 2 0.5 0}] made-up
} -returnCodes error -match glob -result {made-up: the output does not fall across the sweep (1.5 V to 1.8* V)}

test margins-read-7 {a slope past -1 at either end of the sweep is no unity-gain point} -body {
    set low [catch {walk::noise_margins [curve {-2 -0.5 -2 -0.5 0}] low} one]
    set high [catch {walk::noise_margins [curve {0 -0.5 -2 -0.5 -2}] high} two]
    list $low $one $high $two
} -result {1 {low: the slope is already past -1 at the low end of the sweep} 1 {high: the slope is still past -1 at the high end of the sweep}}

test margins-read-8 {too few points, an input that does not rise, or no output column fail} -body {
    set few [catch {walk::noise_margins [curve {-2 -2}] few} one]
    set table [curve {0 -0.5 -2 -0.5 0}]
    dict set table sweep [lreplace [dict get $table sweep] 3 3 0.1]
    set back [catch {walk::noise_margins $table back} two]
    set missing [catch {walk::noise_margins [dict remove [curve {0 -2 0}] stage] missing} three]
    list $few $one $back $two $missing $three
} -result {1 {few: 3 points are too few for a transfer curve} 1 {back: the input does not rise at point 4} 1 {key "stage" not known in dictionary}}

# The sweep as the deck writes it

test margins-deck-1 {the sweep runs from VVSS to the island's top rail, past it by half a step} -body {
    set lines [walk::margin_lines icdr_isl_llcr]
    list [lindex $lines 2] [lindex $lines 5] [lindex $lines 7] [lindex $lines end] \
        [lindex [walk::margin_lines icdr_isl_cr] 2]
} -result {{let margin_high = v(vvdd)} {let margin_stop = margin_high + margin_step / 2} {dc vci $&margin_low $&margin_stop $&margin_step} {wrdata table.txt v(xisland.c1) v(vvss) v(vvdd)} {let margin_high = v(vdd_island)}}

test margins-deck-2 {a made-up table of a sweep reads to its high rail} -body {
    set sweep [walk::margin_columns icdr_isl_llcr]
    set table [walk::parse_table [made_up sweep.txt] [dict get $sweep columns] 1.8 sweep.txt \
        [dict get $sweep vectors]]
    list [dict get $table sweep] [dict get $table stage]
} -result {{0.3 0.6 0.9 1.2 1.5 1.8} {1.8 1.79 1.6 0.5 0.32 0.3}}

test margins-deck-3 {a sweep that stops short of the high rail, or a table of a transient, fails} -body {
    set sweep [walk::margin_columns icdr_isl_llcr]
    set text [made_up sweep.txt]
    set short [catch {walk::parse_table $text [dict get $sweep columns] 2.0 sweep.txt [dict get $sweep vectors]} one]
    set wrong [catch {walk::parse_table [string map {v-sweep time} $text] [dict get $sweep columns] 1.8 \
        sweep.txt [dict get $sweep vectors]} two]
    list $short $one $wrong $two
} -result {1 {sweep.txt: the table ends at 1.8 s, before the run's 2.0 s} 1 {sweep.txt: the table's columns are {time v(xisland.c1) v(vvss) v(vvdd)}, not {v-sweep v(xisland.c1) v(vvss) v(vvdd)}}}

# A sweep's last point may stop microvolts short of the high rail; half a
# step short is where it fails
test margins-deck-4 {a sweep whose last point is 0.49 of a step short reads, one 0.51 short fails} -body {
    set sweep [walk::margin_columns icdr_isl_llcr]
    set text [made_up sweep.txt]
    set end [walk::sweep_end {margin_high 1.8147 margin_step 0.03}]
    set near [catch {walk::parse_table $text [dict get $sweep columns] $end sweep.txt [dict get $sweep vectors]}]
    set end [walk::sweep_end {margin_high 1.8153 margin_step 0.03}]
    set short [catch {walk::parse_table $text [dict get $sweep columns] $end sweep.txt [dict get $sweep vectors]} message]
    list $near $short $message
} -result {0 1 {sweep.txt: the table ends at 1.8 s, before the run's 1.8003 s}}

cleanupTests
