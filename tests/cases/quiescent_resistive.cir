quiescent_resistive: known supply currents in each part of the full-timing period
.param vdd=3.3
.include phases_full.inc

* 10 uA throughout, 200 uA more in SMP and in the gaps after SMP and CAT, 1 mA in CAT and ANO
vdut dut 0 {vdd}
rbase dut 0 330k
gsmp dut 0 smp 0 {200u / 3.3}
gdn dut 0 dn 0 {200u / 3.3}
gdp dut 0 dp 0 {200u / 3.3}
gcat dut 0 cat 0 {1m / 3.3}
gano dut 0 ano 0 {1m / 3.3}

* keeps node sht when a test drops the SHT source
rsht sht 0 1meg
