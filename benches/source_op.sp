source_op: operating point of the source in sampling at full scale, with the saturation margins of MOP and MC2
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
vsmp smp 0 {vdd}
vcode code 0 {vdd}

rload re ae 3k
xdut vdd 0 ae re 0 ithr ioff ibias code code code code code code code code code code
+ en smp smp 0 0 0 0 0 cmpc cmpa stim_channel
rcmpc cmpc 0 1g
rcmpa cmpa 0 1g

.control
* the margins read model variables of MOP and MC2 by their schematic names, so this runs on the
* schematic only
op
let vrefp_v = v(xdut.vrefp)
let vy_v = v(xdut.vy)
let hold_v = v(xdut.hold)
let pg_v = v(xdut.pg)
let tail2_v = v(xdut.tail2)
let o1_v = v(xdut.o1)
let mop_margin_mv = (@n.xdut.xmop.nsg13_hv_pmos[vds] - @n.xdut.xmop.nsg13_hv_pmos[vdss]) * 1000
let mc2_margin_mv = (@n.xdut.xmc2.nsg13_hv_pmos[vds] - @n.xdut.xmc2.nsg13_hv_pmos[vdss]) * 1000
print vrefp_v vy_v hold_v pg_v tail2_v o1_v mop_margin_mv mc2_margin_mv
.endc
.end
