# ----------------------------------------------------------------------------
# test_wiring.tcl    tests of the wiring difference
# ----------------------------------------------------------------------------

source [file join $root scripts wiring.tcl]

set wiring_cases [file join $root tests cases]

proc wiring_case {name} { return [file join $::wiring_cases wiring_$name.spice] }

proc wiring_copy {name text} {
    set path [file join $::scratch $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the difference of the test block, or the error text
proc wiring_run {top} {
    if {[catch {
        lassign [wiring::capacitors $top] ports pairs
        lassign [wiring::instances [wiring_case upper] ravask] upper leaves
        set nets [lsort -unique [concat $upper mid]]
        set caps [dict create leafa [wiring::capacitors [wiring_case leafa]] \
                              leafb [wiring::capacitors [wiring_case leafb]]]
        set result [wiring::difference $pairs $nets $leaves $caps vss]
    } message]} { return "error: $message" }
    return $result
}

proc wiring_fF {result a b} {
    set key [lsort [list $a $b]]
    if {[string match "error:*" $result] || ![dict exists $result $key]} { return nan }
    return [expr {[dict get $result $key] * 1e15}]
}

# Strap to ground 4 fF and the inner coupling 0.7 fF, both to ground; the
# strap between mid and out 1.5 fF; the leaves' own capacitance removed.
set result [wiring_run [wiring_case top]]
check "wiring mid to ground is the strap and the inner coupling" {[near [wiring_fF $result mid vss] 4.7 1e-6]} $result
check "wiring mid to out" {[near [wiring_fF $result mid out] 1.5 1e-6]} $result
check "wiring leaves' own capacitance removed from in" {[near [wiring_fF $result in vss] 0.0 1e-6]} $result
check "wiring leaves' own capacitance removed from out" {[near [wiring_fF $result out vss] 0.0 1e-6]} $result

# the same capacitors with every node pair written the other way round
set text [read [set handle [open [wiring_case top]]]]
close $handle
set swapped {}
foreach line [split $text "\n"] {
    if {[regexp {^(C\d+) (\S+) (\S+) (\S+)$} $line -> name a b value]} { set line "$name $b $a $value" }
    lappend swapped $line
}
set result [wiring_run [wiring_copy swapped [join $swapped "\n"]]]
check "wiring pairs in either order" {[near [wiring_fF $result mid vss] 4.7 1e-6] && [near [wiring_fF $result mid out] 1.5 1e-6]} $result

# a leaf's own capacitance larger than the top's gives a negative pair
set result [wiring_run [wiring_copy shielded [string map {"C4 out vss 3f" "C4 out vss 2f"} $text]]]
check "wiring shielded leaf gives a negative difference" {[near [wiring_fF $result out vss] -1.0 1e-6]} $result

# broken inputs fail
check "wiring garbled value fails" {[string match "error:*" [wiring_run [wiring_copy garbled [string map {"C6 out mid 1.5f" "C6 out mid 1.5x"} $text]]]]}
check "wiring missing file fails" {[string match "error:*" [wiring_run [file join $scratch none.spice]]]}
check "wiring file without a subcircuit fails" {[string match "error:*" [wiring_run [wiring_copy bare "C0 a b 1f\n"]]]}
check "wiring file without a capacitor fails" {[string match "error:*" [wiring_run [wiring_copy empty ".subckt ravask in out vss\n.ends\n"]]]}
set short [wiring_copy short [string map {"C6 out mid 1.5f" "C6 out mid"} $text]]
check "wiring short capacitor line fails" {[string match "error:*" [wiring_run $short]]}
