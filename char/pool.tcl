# ngspice worker pool, shared by the characteriser, the mode walk and their
# tests. At most a fixed number of ngspice processes run at once, each on
# deck.sp in its own folder. The caller gives two commands: NEXT returns the
# key and folder of the next deck to run, or "" when none is ready, and
# ENDED is called with the key, the folder, a problem ("" for a clean exit)
# and the run's seconds. An error in either command stops the pool, and
# pool::run raises it.

namespace eval pool {
    variable state
}

proc pool::run {jobs next ended} {
    variable state
    set ::env(OMP_NUM_THREADS) 1
    set state [dict create jobs $jobs next $next ended $ended running {} stopped 0 error ""]
    launch
    if {[dict size [dict get $state running]] > 0} {
        vwait ::pool::finished
    }
    if {[dict get $state error] ne ""} {
        error [dict get $state error]
    }
}

# A command of the caller, whose error stops the pool
proc pool::call {command args} {
    variable state
    if {[catch {{*}$command {*}$args} result]} {
        if {[dict get $state error] eq ""} {
            dict set state error $result
        }
        stop
        return ""
    }
    return $result
}

proc pool::launch {} {
    variable state
    while {![dict get $state stopped] && [dict size [dict get $state running]] < [dict get $state jobs]} {
        set item [call [dict get $state next]]
        if {$item eq ""} {
            break
        }
        lassign $item key folder
        # The shell holds the pipe until ngspice ends and then reports its
        # status, so the end of the pipe is the end of the run.
        set command [list sh -c {cd "$1" || exit 1; ngspice -b deck.sp >run.log 2>&1; echo "ngspice status $?"} \
            sh $folder]
        set channel [open |$command r]
        fconfigure $channel -blocking 0
        dict set state running $channel [list $key $folder [clock milliseconds] ""]
        fileevent $channel readable [list pool::ended $channel]
    }
    if {[dict size [dict get $state running]] == 0} {
        set ::pool::finished 1
    }
}

proc pool::ended {channel} {
    variable state
    lassign [dict get $state running $channel] key folder started output
    append output [read $channel]
    if {![eof $channel]} {
        dict set state running $channel [list $key $folder $started $output]
        return
    }
    dict unset state running $channel
    fconfigure $channel -blocking 1
    catch {close $channel}
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set problem ""
    if {![regexp {ngspice status ([0-9]+)} $output -> status]} {
        set problem "the run ended with no status ([string trim $output])"
    } elseif {$status != 0} {
        set problem "ngspice ended with status $status, see [file join $folder run.log]"
    }
    if {![dict get $state stopped]} {
        call [dict get $state ended] $key $folder $problem $seconds
    }
    launch
}

# Stops every run and starts no more
proc pool::stop {} {
    variable state
    dict set state stopped 1
    foreach channel [dict keys [dict get $state running]] {
        foreach process [pid $channel] {
            catch {exec pkill -P $process}
            catch {exec kill $process}
        }
    }
}
