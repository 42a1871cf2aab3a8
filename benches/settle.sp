settle: settling of the copied current in sampling, full scale
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/mag/sinkdac.spice
.include ../build/mag/cmp1_in.spice
.include ../build/mag/s5.spice
.include ../build/mag/c1.spice
.include ../design/stim_channel/sink_bias.spice
.include ../design/stim_channel/stim_channel.spice
.param vdd=3.3

* the channel has a supply of its own, so its current is MOP's current plus the bias
vdd vdd 0 {vdd}
vdut dut 0 {vdd}
ithr vdd ithr 4u
ioff vdd ioff 4u
ibias vdd ibias 2u
* each reference input carries 1 pF, as the wiring from the reference DACs will; with ideal
* current sources into bare gates, charge_full stopped with a time step too small at node ithr
* at ss_hot and sf on the edges of CAT and ANO
cthr ithr 0 1p
coff ioff 0 1p
cbias ibias 0 1p
vcode code 0 {vdd}
.include phases_short.inc

rload re ae 3k
xdut dut 0 ae re 0 ithr ioff ibias code code code code code code code code code code
+ en sg smp cat ano sht dn dp cmpc cmpa stim_channel
rcmpc cmpc 0 1g
rcmpa cmpa 0 1g

* gear, because trapezoidal steps make the supply current ring from step to step by 0.1 uA,
* which is a third of the settling band
.options gmin=1e-15 method=gear

.control
let bias = 0
let smp_start = 0

* full scale until 0.1 us before S5 opens, then the same with both codes at 0 for the bias alone
save vdut#branch v(smp)
tran 0.5u 50.9u
set fullplot = $curplot
meas tran smp_rise when v(smp)=1.65 rise=1
let smp_start = smp_rise
alter vcode dc=0
tran 0.5u 50.9u
let bias = -vdut#branch[length(vdut#branch) - 1]
setplot $fullplot

let copied = -vdut#branch - bias
let final = copied[length(copied) - 1]
let k = length(copied) - 1
let outside = 0
dowhile outside = 0
  if abs(copied[k] / final - 1) > 1e-3
    let outside = 1
  else
    let k = k - 1
  end
end
let settle = (time[k + 1] - smp_start) * 1e6
let copied = final * 1e6
let supply = bias * 1e6
echo settle_us = $&settle
echo copied_ua = $&copied
echo bias_ua = $&supply

* solver counts for the CI time document
rusage totiter traniter accept
.endc
.end
