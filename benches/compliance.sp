compliance: full-scale cathodic current from the 1 kOhm point up to 2.4 V on the electrode
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/mag/sinkdac.spice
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
vcode code 0 {vdd}

vmeas re load 0
rload load ae 1k
* S5 is open, as in CAT, so the hold node has no DC path; rshunt gives every node 1 TOhm to
* ground. Without it the operating points failed at ff_cold, with SG high as well as low
.options rshunt=1e12
xdut vdd 0 ae re 0 ithr ioff ibias code code code code code code code code code code
+ en 0 0 cat 0 0 0 0 cmpc cmpa stim_channel
rcmpc cmpc 0 1g
rcmpa cmpa 0 1g

.control
* the load steps from 1 kOhm to the one that puts just over 2.4 V on the electrode;
* loop values are made before the first analysis, so they outlive its plot
let reference = 0
let top = 0
let worst = 0
let error = 0
let electrode = 0
let load = 0
let step = 0
op
let reference = i(vmeas)
let top = 2.42 / reference
dowhile step < 12
  let load = 1k + (top - 1k) * (step + 1) / 12
  alter rload = load
  op
  let electrode = v(re) - v(ae)
  let error = abs(i(vmeas) / reference - 1) * 100
  if error > worst
    let worst = error
  end
  let step = step + 1
end
let cath_err_pct = worst
let cath_ua = reference * 1e6
let cath_top_v = electrode
print cath_err_pct cath_ua cath_top_v
.endc
.end
