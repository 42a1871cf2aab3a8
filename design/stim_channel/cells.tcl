package require coalt

# unit size from the sizing study, build/sizes.tcl
source $env(COALT_SIZES)

# sink DAC array: the call of the requirements, at the study's unit size
coalt::mirror sinkdac -dev sg13_hv_nmos -w $unit_w -l $unit_l -ratio {1 2 4 8 16} -pattern centroid -dummy 1 -ring psub

# comparator input pair as typed in the requirements
coalt::pair cmp1_in -dev sg13_hv_pmos -w 8 -l 1 -pattern abba -ring nwell

# single devices at the channel's sizes: the sink cascode MC1, the cathodic switch SC's NMOS, an OTA1 input device
coalt::device mc1 -dev sg13_hv_nmos -w 200 -l 2 -nf 20
coalt::device scn -dev sg13_hv_nmos -w 60 -l 0.45 -nf 3
coalt::device ota1_in -dev sg13_hv_pmos -w 4 -l 2 -nf 1

# hold switch S5 as typed in the requirements, and the same switch without dummies for the injection bench
coalt::tgate s5 -dummy half
coalt::tgate s5_bare -dummy none

# hold capacitor C1 of the source, as typed in the requirements
coalt::capbank c1 -dev cap_cmim -total 4p -unit 8x8

# the hold node: s5 on c1 with MOP beside them, HOLD inside the one cell
source [file join [file dirname [info script]] hold.tcl]

# the sink's bias network and OTA1, placed by the default rule from its own netlist
coalt::block sink_bias -netlist [file join [file dirname [info script]] sink_bias.spice]

# the source sub-block of the channel, from the channel's own netlist
coalt::block source -netlist [file join [file dirname [info script]] stim_channel.spice]

# the switches sub-block, the current-carrying switches in one channel under the ports
coalt::block switches -netlist [file join [file dirname [info script]] stim_channel.spice] \
    -place [file join [file dirname [info script]] switches.place]

# the compliance monitor, each comparator in two rows with its reference
coalt::block monitor -netlist [file join [file dirname [info script]] stim_channel.spice] \
    -place [file join [file dirname [info script]] monitor.place]

# the sink sub-block, from the channel's own netlist, its DACs at the bottom
coalt::block sink -netlist [file join [file dirname [info script]] stim_channel.spice] \
    -place [file join [file dirname [info script]] sink.place]
