# ----------------------------------------------------------------------------
# test_mismatch.tcl    tests of the mismatch-run report
# ----------------------------------------------------------------------------

source [file join $root scripts mismatch_runs.tcl]

# a run folder with one corner's samples: {index threshold pretrim code}
proc mismatch_folder {name samples} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    foreach sample $samples {
        lassign $sample index threshold pretrim code
        set path [file join $folder tt_sample_$index]
        file mkdir $path
        set handle [open [file join $path command.log] w]
        puts $handle "pretrim_mv = $pretrim\nthreshold_mv = $threshold\nrelease_mv = -60.0\ntrim_code = $code"
        close $handle
    }
    return $folder
}

proc mismatch_try {script} {
    if {[catch {uplevel 1 $script} result]} { return "error: $result" }
    return $result
}

# thresholds -98, -100, -102: mean -100, sigma 2; codes 15, 14, 16
set folder [mismatch_folder plain {{1 -98 -110 15} {2 -100 -120 14} {3 -102 -130 16}}]
set summary [mismatch_try { mismatch::summary [mismatch::corner $folder tt] }]
check "mismatch mean" {![string match error* $summary] && [near [dict get $summary mean] -100.0 1e-9]} $summary
check "mismatch sigma" {![string match error* $summary] && [near [dict get $summary sigma] 2.0 1e-9]} $summary
check "mismatch pretrim mean" {![string match error* $summary] && [near [dict get $summary pretrim_mean] -120.0 1e-9]} $summary
check "mismatch least and greatest" {![string match error* $summary] && [dict get $summary least] == -102.0 && [dict get $summary greatest] == -98.0} $summary
check "mismatch nothing outside" {![string match error* $summary] && [llength [dict get $summary outside]] == 0} $summary

# one sample above and one below the window, in either order, and the ends
foreach {name samples} {
    high_first {{1 -87.5 -90 31} {2 -100 -120 14} {3 -112.5 -140 0}}
    low_first  {{1 -112.5 -140 0} {2 -100 -120 14} {3 -87.5 -90 31}}
} {
    set summary [mismatch_try { mismatch::summary [mismatch::corner [mismatch_folder $name $samples] tt] }]
    set outside [expr {[string match error* $summary] ? {} : [dict get $summary outside]}]
    check "mismatch both misses found, $name" {[llength $outside] == 2 && [lsort -real [lmap entry $outside {lindex $entry 1}]] eq {-112.5 -87.5}} $summary
    check "mismatch both ends found, $name" {![string match error* $summary] && [lsort -integer [lmap entry [dict get $summary ends] {lindex $entry 2}]] eq {0 31}} $summary
}

# the window's own edges are inside it
set summary [mismatch_try { mismatch::summary [mismatch::corner [mismatch_folder edges {{1 -112 -130 3} {2 -88 -100 25}}] tt] }]
check "mismatch window edges inside" {![string match error* $summary] && [llength [dict get $summary outside]] == 0} $summary

# broken inputs
set folder [mismatch_folder broken {{1 -100 -120 14} {2 -101 -121 15}}]
set handle [open [file join $folder tt_sample_2 command.log] w]
puts $handle "pretrim_mv = -121\nthreshold_mv = abc\ntrim_code = 15"
close $handle
set summary [mismatch_try { mismatch::summary [mismatch::corner $folder tt] }]
check "mismatch garbled sample is counted as failed" {![string match error* $summary] && [dict get $summary count] == 1 && [llength [dict get $summary failed]] == 1} $summary
file delete [file join $folder tt_sample_1 command.log]
set summary [mismatch_try { mismatch::summary [mismatch::corner $folder tt] }]
check "mismatch no sample that ran fails" {[string match error* $summary]} $summary
check "mismatch missing corner fails" {[string match error* [mismatch_try { mismatch::corner $folder slow_cold }]]}
check "mismatch missing figure fails" {[string match error* [mismatch_try {
    set path [file join $::scratch short.log]
    set handle [open $path w]; puts $handle "threshold_mv = -100"; close $handle
    mismatch::sample $path }]]}
check "mismatch nan fails" {[string match error* [mismatch_try {
    set path [file join $::scratch nan.log]
    set handle [open $path w]; puts $handle "pretrim_mv = nan\nthreshold_mv = -100\ntrim_code = 3"; close $handle
    mismatch::sample $path }]]}
