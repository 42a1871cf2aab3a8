* the skew runs move SS and DN, and the lead of SG before SMP, by signoff sim --at
.param ss_skew=0 dn_skew=0 sg_lead=1u
ven en 0 pulse(0 {vdd} 2u 5n 5n {270u-5n} 372u)
vsg sg 0 pulse(0 {vdd} 2u 5n 5n {50u-5n-sg_lead} 372u)
vsmp smp 0 pulse(0 {vdd} 2u 5n 5n {50u-5n+ss_skew} 372u)
vdn dn 0 pulse(0 {vdd} {52u+dn_skew} 5n 5n {10u-5n-dn_skew} 372u)
vcat cat 0 pulse(0 {vdd} 62u 5n 5n {100u-5n} 372u)
vdp dp 0 pulse(0 {vdd} 162u 5n 5n {10u-5n} 372u)
vano ano 0 pulse(0 {vdd} 172u 5n 5n {100u-5n} 372u)
vsht sht 0 pulse(0 {vdd} 282u 5n 5n {92u-5n} 372u)
