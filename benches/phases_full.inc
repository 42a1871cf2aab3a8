ven en 0 pulse(0 {vdd} 2u 5n 5n {2070u-5n} 3000u)
vsg sg 0 pulse(0 {vdd} 2u 5n 5n {49u-5n} 3000u)
vsmp smp 0 pulse(0 {vdd} 2u 5n 5n {50u-5n} 3000u)
vdn dn 0 pulse(0 {vdd} 52u 5n 5n {10u-5n} 3000u)
vcat cat 0 pulse(0 {vdd} 62u 5n 5n {1000u-5n} 3000u)
vdp dp 0 pulse(0 {vdd} 1062u 5n 5n {10u-5n} 3000u)
vano ano 0 pulse(0 {vdd} 1072u 5n 5n {1000u-5n} 3000u)
vsht sht 0 pulse(0 {vdd} 2082u 5n 5n {920u-5n} 3000u)
