package require coalt

# every check runs; the batch fails if any of them failed. A cell may carry
# the check's options after its name.
set failed 0
foreach {check cell} {
    centroid sinkdac
    ring sinkdac
    centroid lib_pmirror
    ring lib_pmirror
    centroid lib_interdigit
    ring lib_interdigit
    ring lib_row
    centroid lib_m00
    ring lib_m00
    centroid lib_m24
    ring lib_m24
    centroid lib_m32
    ring lib_m32
    centroid lib_m33
    ring lib_m33
    ring lib_m30
    ring lib_m39
    centroid cmp1_in
    ring cmp1_in
    ring mc1
    ring scn
    ring ota1_in
    ring {s5 -psub VSS -nwell VDD}
    ring {s5_bare -psub VSS -nwell VDD}
    ring {sink_bias -psub VSS -nwell VDD}
    ring {lib_btied -psub VSS}
} {
    if {[catch {coalt::check $check {*}$cell}]} {
        incr failed
    }
}
if {$failed} {
    error "$failed layout checks failed"
}
