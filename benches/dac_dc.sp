dac_dc: DAC code sweeps, cathodic phase held, 1 kOhm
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

vdd vdd 0 {vdd}
ithr vdd ithr 4u
ioff vdd ioff 4u
ibias vdd ibias 2u
ven en 0 {vdd}
vcat cat 0 {vdd}
* each bit follows its DAC's code source, and between two whole codes the bits that differ ramp
* linearly, so every step of the sweep moves the switch gates a little and starts from the last
* point. A cold operating point at each whole code needed gmin stepping.
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
.func ramp(code, weight) {bit(floor(code), weight) + (code - floor(code)) * (bit(floor(code) + 1, weight) - bit(floor(code), weight))}
vthr_code thr_code 0 0
voff_code off_code 0 0
bt0 t0 0 v = {vdd} * ramp(v(thr_code), 1)
bt1 t1 0 v = {vdd} * ramp(v(thr_code), 2)
bt2 t2 0 v = {vdd} * ramp(v(thr_code), 4)
bt3 t3 0 v = {vdd} * ramp(v(thr_code), 8)
bt4 t4 0 v = {vdd} * ramp(v(thr_code), 16)
bo0 o0 0 v = {vdd} * ramp(v(off_code), 1)
bo1 o1 0 v = {vdd} * ramp(v(off_code), 2)
bo2 o2 0 v = {vdd} * ramp(v(off_code), 4)
bo3 o3 0 v = {vdd} * ramp(v(off_code), 8)
bo4 o4 0 v = {vdd} * ramp(v(off_code), 16)
vmeas re load 0
rload load ae 1k
* S5 is open, as in CAT, so the hold node has no DC path; rshunt gives every node 1 TOhm to
* ground. Without it the operating points failed at ff_cold, with SG high as well as low
.options rshunt=1e12
xdut vdd 0 ae re 0 ithr ioff ibias t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 en 0 0 cat 0 0 0 0 cmpc cmpa stim_channel
rcmpc cmpc 0 1g
rcmpa cmpa 0 1g

.control
* eight steps for each code; whole codes are every eighth point
* loop vectors are made before the first analysis, so they outlive its plot
let thr = vector(32)
let off = vector(32)
let code = 0
dc vthr_code 0 31 0.125
set thr_plot = $curplot
dc voff_code 0 31 0.125
set off_plot = $curplot
dowhile code < 32
  let thr[code] = {$thr_plot}.i(vmeas)[8 * code]
  let off[code] = {$off_plot}.i(vmeas)[8 * code]
  let code = code + 1
end
setplot new
let thr_current = thr
let off_current = off
set filetype=ascii
write dac_dc.raw thr_current off_current

* solver counts for the CI time document
rusage totiter traniter accept
.endc
.end
