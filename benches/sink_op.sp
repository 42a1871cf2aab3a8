sink_op: operating point of the sink at full scale into 1 kOhm, with the DAC units' saturation margin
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
* the margins read model variables of units named by the present sinkdac placement (XA2_4 on D0,
* XA1_1 on D4, XA3_5 on DREF), so this runs on the schematic only and stops if a name moves
op
let vrefn_v = v(xdut.vrefn)
let vx_v = v(xdut.vx)
let ng_v = v(xdut.ng)
let tail_v = v(xdut.xbias.tail)
let full_scale_ua = i(vmeas) * 1e6
let lsb_margin_mv = (@n.xdut.xthr.xa2_4.nsg13_hv_nmos[vds] - @n.xdut.xthr.xa2_4.nsg13_hv_nmos[vdss]) * 1000
let msb_margin_mv = (@n.xdut.xthr.xa1_1.nsg13_hv_nmos[vds] - @n.xdut.xthr.xa1_1.nsg13_hv_nmos[vdss]) * 1000
let reference_margin_mv = (@n.xdut.xthr.xa3_5.nsg13_hv_nmos[vds] - @n.xdut.xthr.xa3_5.nsg13_hv_nmos[vdss]) * 1000
print vrefn_v vx_v ng_v tail_v full_scale_ua lsb_margin_mv msb_margin_mv reference_margin_mv
.endc
.end
