compliance: full-scale cathodic and anodic current from the 1 kOhm point up to 2.4 V on the electrode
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
vcode code 0 {vdd}

* the operating points hold the t = 0 values (CAT and SG high); the transient then samples
* for 50 us, dumps O2 through DP and holds ANO
vcat cat 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
vsg sg 0 pwl(0 {vdd} 53u {vdd} 53.005u 0)
vsmp smp 0 pwl(0 0 4u 0 4.005u {vdd} 54u {vdd} 54.005u 0)
vdp dp 0 pwl(0 0 54u 0 54.005u {vdd} 63.995u {vdd} 64u 0)
vano ano 0 pwl(0 0 64u 0 64.005u {vdd})

vmeas re load 0
rload load ae 1k

* anodic load steps: while ANO is high, bload takes back the part of rload's 1 kOhm current that
* the step's load does not carry. vtop holds the largest load in volts, and vindex counts the
* 12 steps of 10 us after 26 us at 1 kOhm
vtop ceiling 0 10k
vindex index 0 pwl(0 0 90u 0 90.1u 1 100u 1 100.1u 2 110u 2 110.1u 3 120u 3 120.1u 4 130u 4
+ 130.1u 5 140u 5 140.1u 6 150u 6 150.1u 7 160u 7 160.1u 8 170u 8 170.1u 9 180u 9 180.1u 10
+ 190u 10 190.1u 11 200u 11 200.1u 12)
bload load ae i = v(ano) / {vdd} * v(load, ae) * (1 / (1k + (v(ceiling) - 1k) * v(index) / 12) - 1 / 1k)
* SG is high in the operating points so that S5 gives the hold node a DC path; with S5 open the
* hold node floats and every operating point falls back to a transient op, which is slower and less exact
xdut vdd 0 ae re 0 ithr ioff ibias code code code code code code code code code code
+ en sg smp cat ano 0 0 dp cmpc cmpa stim_channel
rcmpc cmpc 0 1g
rcmpa cmpa 0 1g

* at ff_cold the operating points need more than the default 100 Newton steps; with them,
* gmin and source stepping failed and the transient op fallback stopped in one of the loads
.options itl1=500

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
let anodic_reference = 0
let anodic_worst = 0
let anodic_error = 0
let anodic_electrode = 0
let sample = 0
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

* anodic half: the same 12 loads up to the cathodic top, in one transient after sampling.
* gmin and gear as in the charge bench keep the hold node from drooping through c1
alter rload = 1k
alter vtop dc = top
option gmin=1e-15
option method=gear
tran 0.5u 211u 0 0.2u
meas tran first_current find i(vmeas) at=89.9u
let anodic_reference = first_current
let step = 1
dowhile step <= 12
  let sample = 89.9u + step * 10u
  meas tran step_current find i(vmeas) at=$&sample
  meas tran step_ae find v(ae) at=$&sample
  meas tran step_re find v(re) at=$&sample
  let anodic_electrode = step_ae - step_re
  let anodic_error = abs(step_current / anodic_reference - 1) * 100
  if anodic_error > anodic_worst
    let anodic_worst = anodic_error
  end
  let step = step + 1
end
let an_err_pct = anodic_worst
let an_ua = -anodic_reference * 1e6
let an_top_v = anodic_electrode
print an_err_pct an_ua an_top_v

* solver counts for the CI time document
rusage totiter traniter accept
.endc
.end
