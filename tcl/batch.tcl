# Magic leaves a batch script's error with status 0, so the script named by
# COALT_SCRIPT is run here and any error becomes exit status 1.
if {![info exists env(COALT_SCRIPT)]} {
    puts stderr "batch.tcl: set COALT_SCRIPT to the script to run"
    exit 2
}
if {[catch {uplevel #0 [list source $env(COALT_SCRIPT)]} message]} {
    puts stderr "error: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
