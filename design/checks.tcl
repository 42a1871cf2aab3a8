package require coalt

# every check runs; the batch fails if any of them failed
set failed 0
foreach {check cell} {
    centroid sinkdac
    ring sinkdac
    centroid lib_pmirror
    ring lib_pmirror
    centroid lib_interdigit
    ring lib_interdigit
    ring lib_row
} {
    if {[catch {coalt::check $check $cell}]} {
        incr failed
    }
}
if {$failed} {
    error "$failed layout checks failed"
}
