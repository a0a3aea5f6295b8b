# ============================================================================
# measure.tcl  -  edge, phase, power and band measurements
# ============================================================================

namespace eval measure {
    namespace export *
}

# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict from column name to list of values; every row must be whole
# and numeric, because a half-written file means the simulation died.
proc measure::read_wrdata {path} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform file $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    if {$columns < 2} {
        error "waveform file $path has no signal columns"
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "waveform file $path, line $row: expected $columns values, got [llength $values]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "waveform file $path, line $row: '$value' is not a number"
            }
            dict lappend data $name $value
        }
    }
    return $data
}

# Pulls one column, with a clear error when a probe was not written.
proc measure::column {data name} {
    if {![dict exists $data $name]} {
        error "signal $name is not in the waveform file (has: [dict keys $data])"
    }
    return [dict get $data $name]
}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

# Times where values cross threshold in the given direction (rise or fall),
# linearly interpolated, at or after start.
proc measure::crossings {times values threshold direction {start -1e99}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set edges {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous_value < $threshold && $value >= $threshold}]
        } else {
            set crossed [expr {$previous_value > $threshold && $value <= $threshold}]
        }
        if {$crossed} {
            set fraction [expr {($threshold - $previous_value) / double($value - $previous_value)}]
            set edge [expr {$previous_time + $fraction * ($time - $previous_time)}]
            if {$edge >= $start} {
                lappend edges $edge
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------

# Error of each feedback edge against the reference edge one period after the
# one that launched it: e(k) = fb(k) - ref(k+1). Both lists count edges from
# the moment the line opened, so edge k of fb was launched by edge k of ref,
# and a line settled on two periods reads +T rather than zero.
proc measure::phase_errors {ref_edges fb_edges} {
    set errors {}
    set count [expr {min([llength $fb_edges], [llength $ref_edges] - 1)}]
    for {set k 0} {$k < $count} {incr k} {
        lappend errors [expr {[lindex $fb_edges $k] - [lindex $ref_edges [expr {$k + 1}]]}]
    }
    return $errors
}

# Delay of each edge through the line: fb(k) - ref(k).
proc measure::edge_delays {ref_edges fb_edges} {
    set delays {}
    set count [expr {min([llength $fb_edges], [llength $ref_edges])}]
    for {set k 0} {$k < $count} {incr k} {
        lappend delays [expr {[lindex $fb_edges $k] - [lindex $ref_edges $k]}]
    }
    return $delays
}

# 1 when two successive edges lie more than 1.5 periods apart, which is how a
# line that swallows a pulse shows at its output.
proc measure::lost_edges {edges period} {
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        if {$later - $earlier > 1.5 * $period} {
            return 1
        }
    }
    return 0
}

# Index of the first cycle from which every error stays within tolerance,
# or -1 when the last error is still outside.
proc measure::settle_index {errors tolerance} {
    set index [llength $errors]
    for {set k [expr {[llength $errors] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $errors $k]) > $tolerance} {
            break
        }
        set index $k
    }
    if {$index == [llength $errors]} {
        return -1
    }
    return $index
}

# Lock verdict over the last window cycles: 1 when there are that many and
# every one is within tolerance.
proc measure::locked {errors tolerance window} {
    if {[llength $errors] < $window} {
        return 0
    }
    foreach error [lrange $errors end-[expr {$window - 1}] end] {
        if {abs($error) > $tolerance} {
            return 0
        }
    }
    return 1
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "mean of an empty list"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Largest magnitude in a list, returned with its sign.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "worst of an empty list"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

# Mean power from a supply of voltage vdd whose source current (ngspice sign:
# negative while the source delivers) is sampled at times, over [from, to].
proc measure::supply_power {times currents vdd from to} {
    if {$to <= $from} {
        error "power window is empty"
    }
    set charge 0.0
    set previous_time {}
    foreach time $times current $currents {
        if {$previous_time ne {} && $time > $from && $previous_time < $to} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            set slope [expr {($current - $previous_current) / ($time - $previous_time)}]
            set left_current [expr {$previous_current + $slope * ($left - $previous_time)}]
            set right_current [expr {$previous_current + $slope * ($right - $previous_time)}]
            set charge [expr {$charge + 0.5 * ($left_current + $right_current) * ($right - $left)}]
        }
        set previous_time $time
        set previous_current $current
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "power window \[$from, $to\] is outside the waveform"
    }
    return [expr {-$vdd * $charge / ($to - $from)}]
}

# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

# Band search as the sequencer runs it: band 1 first, then band 0 (a late
# band 0 means the input is too fast) or band 2, then band 3 only after an
# early band 2. A band is early when its delay at vtop is short of the period
# by at least margin. measure_command is called with a band number and
# returns that band's delay; the result is the chosen band, or -1 for FAIL.
proc measure::band_search {measure_command period {margin 0.05}} {
    set limit [expr {(1.0 - $margin) * $period}]
    set early [expr {[{*}$measure_command 1] <= $limit}]
    if {!$early} {
        if {[{*}$measure_command 0] <= $limit} {
            return 0
        }
        return -1
    }
    if {[{*}$measure_command 2] > $limit} {
        return 1
    }
    if {[{*}$measure_command 3] > $limit} {
        return 2
    }
    return 3
}

# Range figures of the line bench from a dict band -> {delay_at_vtop delay_at_vbot}.
# Overlap of bands b and b+1 is the part of the delay axis both reach, as a
# share of the delay at its middle; a gap between bands gives a negative share.
proc measure::band_ranges {ranges} {
    foreach band {0 1 2 3} {
        if {![dict exists $ranges $band]} {
            error "band $band has no measured range"
        }
        lassign [dict get $ranges $band] short long
        if {$long <= $short} {
            error "band $band: delay at vbot ($long) is not longer than at vtop ($short)"
        }
    }
    set span_low [lindex [dict get $ranges 0] 0]
    set span_high [lindex [dict get $ranges 3] 1]
    set overlaps {}
    foreach band {0 1 2} {
        set faster_long [lindex [dict get $ranges $band] 1]
        set slower_short [lindex [dict get $ranges [expr {$band + 1}]] 0]
        set middle [expr {0.5 * ($faster_long + $slower_short)}]
        lappend overlaps [expr {100.0 * ($faster_long - $slower_short) / $middle}]
    }
    set overlap_min [lindex [lsort -real $overlaps] 0]
    return [dict create span_low $span_low span_high $span_high overlaps $overlaps overlap_min $overlap_min]
}

# The four tap spacings of one edge in seconds add up to the line's delay,
# which a bench sets to one period. A sum further off than limit, a share of
# the period, means edges were paired wrongly. Returns the sum.
proc measure::check_spacings {spacings period limit} {
    if {[llength $spacings] != 4} {
        error "expected four spacings, got [llength $spacings]"
    }
    set sum 0.0
    foreach spacing $spacings {
        if {![string is double -strict $spacing] || $spacing <= 0} {
            error "spacing '$spacing' is not a positive number"
        }
        set sum [expr {$sum + $spacing}]
    }
    if {abs($sum - $period) > $limit * $period} {
        error [format "spacings add up to %.2f ps, not one period (%.2f ps) within %g %%" \
                   [expr {$sum * 1e12}] [expr {$period * 1e12}] [expr {100 * $limit}]]
    }
    return $sum
}

# Spacings in degrees of the period
proc measure::spacing_degrees {spacings period} {
    if {![string is double -strict $period] || $period <= 0} {
        error "period '$period' is not a positive number"
    }
    return [lmap spacing $spacings {
        if {![string is double -strict $spacing]} {
            error "spacing '$spacing' is not a number"
        }
        expr {360.0 * $spacing / $period}
    }]
}
