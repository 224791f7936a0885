#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# mismatch_runs.tcl    report of the trim bench's mismatch samples
# ----------------------------------------------------------------------------

namespace eval mismatch {}

# threshold window of the specification, mV
set mismatch::low  -112.0
set mismatch::high -88.0

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Figures of one sample's command log. A missing log, a missing figure or
# one that is not a number fails.
proc mismatch::sample {path} {
    if {![file readable $path]} { error "mismatch: cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach name {pretrim_mv threshold_mv trim_code} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
            error "mismatch: $path has no $name"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value]} {
            error "mismatch: $name in $path is '$value'"
        }
        dict set result $name [expr {double($value)}]
    }
    if {[dict get $result trim_code] != int([dict get $result trim_code])} {
        error "mismatch: trim_code in $path is not a whole number"
    }
    return $result
}

# samples of a corner under a run folder: {index figures} or {index error}
proc mismatch::corner {folder corner} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -type d ${corner}_sample_*] {
        if {[regexp "${corner}_sample_(\\d+)\$" $path -> index]} {
            lappend found [list $index $path]
        }
    }
    if {[llength $found] == 0} { error "mismatch: no sample of $corner in $folder" }
    set result {}
    foreach entry [lsort -integer -index 0 $found] {
        lassign $entry index path
        if {[catch {mismatch::sample [file join $path command.log]} figures]} {
            lappend result [list $index error $figures]
        } else {
            lappend result [list $index ok $figures]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

proc mismatch::mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

proc mismatch::sigma {values} {
    if {[llength $values] < 2} { return 0.0 }
    set mean [mismatch::mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# summary of one corner's samples
proc mismatch::summary {samples} {
    set thresholds {}
    set pretrims {}
    set codes {}
    set outside {}
    set ends {}
    set failed {}
    foreach sample $samples {
        lassign $sample index status figures
        if {$status ne "ok"} {
            lappend failed [list $index $figures]
            continue
        }
        set threshold [dict get $figures threshold_mv]
        set code [expr {int([dict get $figures trim_code])}]
        lappend thresholds $threshold
        lappend pretrims [dict get $figures pretrim_mv]
        lappend codes $code
        if {$threshold < $mismatch::low || $threshold > $mismatch::high} { lappend outside [list $index $threshold $code] }
        if {$code == 0 || $code == 31} { lappend ends [list $index $threshold $code] }
    }
    if {[llength $thresholds] == 0} { error "mismatch: no sample ran" }
    return [dict create count [llength $thresholds] \
        mean [mismatch::mean $thresholds] sigma [mismatch::sigma $thresholds] \
        least [tcl::mathfunc::min {*}$thresholds] greatest [tcl::mathfunc::max {*}$thresholds] \
        pretrim_mean [mismatch::mean $pretrims] pretrim_sigma [mismatch::sigma $pretrims] \
        code_least [tcl::mathfunc::min {*}$codes] code_greatest [tcl::mathfunc::max {*}$codes] \
        code_mean [mismatch::mean $codes] outside $outside ends $ends failed $failed]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc mismatch::report {folder corners command commit} {
    set lines {}
    lappend lines "# ravask trim mismatch runs" ""
    lappend lines "The trim bench was run with 300 mismatch samples at each corner by \`make mismatch-runs\`,"
    lappend lines "which ran \`$command\` on commit $commit. Every sample calibrates the extracted"
    lappend lines "bias, V_m buffer, comparator and trim DAC, then reads the falling threshold at 5 mV/us;"
    lappend lines "pretrim is read at code 16. This file is written by scripts/mismatch_runs.tcl." ""
    lappend lines "## 1. Threshold after trim" ""
    lappend lines "The table gives the falling threshold after trim relative to V_m (the specification's window is -100 +-12 mV), the threshold at code 16 before trim, and the calibrated codes."
    lappend lines ""
    lappend lines "| Corner | Samples run | Failed runs | Mean | Sigma | Least | Greatest | Outside window | Pretrim mean | Pretrim sigma | Codes | Mean code | Codes at 0 or 31 |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set details {}
    foreach corner $corners {
        set summary [mismatch::summary [mismatch::corner $folder $corner]]
        dict with summary {
            lappend lines [format "| %s | %d | %d | %.2f mV | %.2f mV | %.2f mV | %.2f mV | %d | %.2f mV | %.2f mV | %d to %d | %.1f | %d |" \
                $corner $count [llength $failed] $mean $sigma $least $greatest [llength $outside] \
                $pretrim_mean $pretrim_sigma $code_least $code_greatest $code_mean [llength $ends]]
            foreach entry $outside { lappend details [format "| %s | %d | %.2f mV | %d | outside -100 +-12 mV |" $corner {*}$entry] }
            foreach entry $ends { lappend details [format "| %s | %d | %.2f mV | %d | code at an end of the range |" $corner {*}$entry] }
            foreach entry $failed { lappend details [format "| %s | %d | | | run failed: %s |" $corner [lindex $entry 0] [string map {| /} [lindex $entry 1]]] }
        }
    }
    lappend lines "" "## 2. Samples outside the window, at the ends of the range, or failed" ""
    if {[llength $details] == 0} {
        lappend lines "No sample fell outside -100 +-12 mV, none ended at code 0 or 31, and every run completed."
    } else {
        lappend lines "The table lists every such sample."
        lappend lines ""
        lappend lines "| Corner | Sample | Threshold | Code | Finding |"
        lappend lines "|---|---|---|---|---|"
        foreach line $details { lappend lines $line }
    }
    return [join $lines "\n"]
}

proc mismatch::main {argv} {
    set usage "usage: mismatch_runs.tcl -work FOLDER -command TEXT -commit TEXT -report FILE"
    if {[llength $argv] % 2 != 0} { error $usage }
    array set option $argv
    foreach key {-work -command -commit -report} {
        if {![info exists option($key)]} { error $usage }
    }
    set text [mismatch::report [file join $option(-work) spec trim] {tt slow_cold fast_hot} \
                  $option(-command) $option(-commit)]
    set handle [open $option(-report) w]
    puts $handle $text
    close $handle
    puts "wrote $option(-report)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
