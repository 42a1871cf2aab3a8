package require coalt

# every check runs; the batch fails if any of them failed. A cell may carry
# the check's options after its name.
set failed 0
foreach {check cell} {
    centroid sinkdac
    neighbours sinkdac
    ring sinkdac
    centroid lib_pmirror
    neighbours lib_pmirror
    ring lib_pmirror
    neighbours lib_interdigit
    ring lib_interdigit
    neighbours lib_row
    ring lib_row
    centroid lib_m00
    neighbours lib_m00
    ring lib_m00
    centroid lib_m24
    neighbours lib_m24
    ring lib_m24
    centroid lib_m32
    neighbours lib_m32
    ring lib_m32
    centroid lib_m33
    neighbours lib_m33
    ring lib_m33
    neighbours lib_m30
    ring lib_m30
    neighbours lib_m39
    ring lib_m39
    centroid cmp1_in
    neighbours cmp1_in
    ring cmp1_in
    ring mc1
    ring scn
    ring ota1_in
    neighbours s5
    ring s5
    ring s5_bare
    neighbours c1
    ring c1
    ring hold
    ring source
    neighbours source
    ring switches
    ring sink
    neighbours sink
    ring monitor
    neighbours monitor
    ring sink_bias
    ring lib_btied
    ring lib_nested
    ring lib_wide
    ring lib_pwide
    ring lib_cap
} {
    if {[catch {coalt::check $check {*}$cell}]} {
        incr failed
    }
}
if {$failed} {
    error "$failed layout checks failed"
}
