package require tcltest 2.5
package require coalt

# Magic renames Tcl's clock to orig_clock, and tcltest times its files with it
if {[info commands ::clock] eq "" && [info commands ::orig_clock] ne ""} {
    interp alias {} ::clock {} ::orig_clock
}

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -singleproc 1 -verbose {start error}
if {[info exists env(COALT_TESTS)]} {
    tcltest::configure -file $env(COALT_TESTS)
}
if {[tcltest::runAllTests]} {
    exit 1
}
