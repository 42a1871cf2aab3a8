dac_dc: DAC code sweep at operating points, cathodic phase held, 1 kOhm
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
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vo0 o0 0 0
vo1 o1 0 0
vo2 o2 0 0
vo3 o3 0 0
vo4 o4 0 0
vmeas re load 0
rload load ae 1k
* S5 is open, as in CAT, so the hold node has no DC path; rshunt gives every node 1 TOhm to
* ground. Without it the operating points failed at ff_cold, with SG high as well as low
.options rshunt=1e12
xdut vdd 0 ae re 0 ithr ioff ibias t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 en 0 0 cat 0 0 0 0 cmpc cmpa stim_channel
rcmpc cmpc 0 1g
rcmpa cmpa 0 1g

.control
* loop vectors are made before the first analysis, so they outlive its plot
let high = vector(1)
let thr = vector(32)
let off = vector(32)
let code = 0
op
let high[0] = v(vdd)
dowhile code < 32
  alter vt0 dc = high * (code - 2 * floor(code / 2))
  alter vt1 dc = high * (floor(code / 2) - 2 * floor(code / 4))
  alter vt2 dc = high * (floor(code / 4) - 2 * floor(code / 8))
  alter vt3 dc = high * (floor(code / 8) - 2 * floor(code / 16))
  alter vt4 dc = high * floor(code / 16)
  op
  let thr[code] = i(vmeas)
  let code = code + 1
end
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
let code = 0
dowhile code < 32
  alter vo0 dc = high * (code - 2 * floor(code / 2))
  alter vo1 dc = high * (floor(code / 2) - 2 * floor(code / 4))
  alter vo2 dc = high * (floor(code / 4) - 2 * floor(code / 8))
  alter vo3 dc = high * (floor(code / 8) - 2 * floor(code / 16))
  alter vo4 dc = high * floor(code / 16)
  op
  let off[code] = i(vmeas)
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
