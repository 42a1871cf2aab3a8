cold_start: Newton iterations of one diode-connected sg13_hv_nmos from a cold start, by hand
.lib cornerMOShv.lib mos_tt
.option reltol=1e-4
.param current=2u

vdd vdd 0 3.3
ibias vdd gate {current}
xdiode gate gate 0 0 sg13_hv_nmos w=2u l=4u ng=1

.control
foreach current 1u 2u 4u 20u 200u
  alterparam current = $current
  reset
  op
  print v(gate)
  rusage totiter
end
.endc
.end
