# coalt

coalt is a Tcl layout library for the 3.3 V devices of the IHP SG13G2 process, run inside Magic, and a
biphasic stimulator channel for a retinal implant built with it. Each library call draws one cell and
writes both its layout (NAME.mag) and the matching SPICE subcircuit (NAME.spice), dummies and ring taps
included, so the layout and the schematic come from the same call.

## Set-up

| command | what it does |
|---|---|
| `make` | builds every layout and netlist from source into build/ (nothing built is committed) |
| `make test` | runs the sequencer's bench under Icarus and checks that its synthesized outputs are flops (`make test-rtl`), the library's tests inside Magic, the post scripts' tests with pytest, the layout checks on every built cell (`make check-layout`), then `signoff run signoff/stim_channel.toml` on what was just built, and prints signoff/pending; it fails when any of them fails |

`.ci/run` installs the Debian packages these need and calls `make test`.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 with the ihp-sg13g2 kit under `$PDK_ROOT` (default /opt/pdk) | drawing, extraction in the tests |
| GNU make, patch, Tcl 8.6 (tclsh, tcltest) | build, the unit sizing study and tests |
| Icarus Verilog, Verilator, yosys | the sequencer's bench, its model for ngspice's d_cosim, and the check that its outputs are flops |
| ngspice with the kit's models | the unit sizing study and the benches |
| Python 3 with numpy and pytest | the benches' post scripts and their tests |
| `signoff` | the project's sign-off, installed on the machine |

`signoff` is the sign-off command this project needs. It is not part of this repository. It runs the
kit's DRC and LVS, extracts parasitics, runs the project's benches on the extracted netlists at the
specification's corners, and holds every figure against the locked specification in
signoff/stim_channel.limits.toml. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, so it is not a sign-off.

Every package that the requirements name is served on this machine, and none has been replaced.

## Using the library

In Magic's console, after the kit's rc file:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
% lappend auto_path /path/to/coalt/tcl
% package require coalt
% coalt::mirror sinkdac -dev sg13_hv_nmos -w 4 -l 2 -ratio {1 2 4 8 16} -pattern centroid -dummy 1 -ring psub
```

Setting `TCLLIBPATH` to the tcl/ folder works as well as `lappend auto_path`. Cells are written to the
current folder, or to the folder given by `coalt::outdir`. Magic leaves a batch script that fails with
exit status 0, so batch runs go through tcl/batch.tcl, which runs the script named by `COALT_SCRIPT` and
exits with status 1 on any error:

```
COALT_SCRIPT=cells.tcl magic -dnull -noconsole -rcfile ... tcl/batch.tcl < /dev/null
```

The library is described in doc/coalt.rst.

## Status

coalt::mirror, coalt::pair, coalt::device, coalt::tgate, coalt::capbank and the three layout checks
(coalt::check centroid, neighbours and ring) are built. The centroid pattern searches its grid until the placement passes the centroid check, which also holds each group
to point symmetry, and 40 calls drawn with a fixed seed are built and checked by the tests. The sink DAC
unit is sized by a Monte Carlo study of a unit pair with a saturation rule (see Unit sizing of the sink DAC),
which `make` runs first. The sink DAC array, the comparator input pair cmp1_in, three single devices at the
channel's sizes, the hold switch s5 with s5_bare (the same switch without dummies, for its
injection bench), the hold capacitor c1, nine library cells drawn with the mirror and two single
devices with wide Metal2 on D and S (lib_wide, lib_pwide, from coalt::device's `-wide`) pass DRC, LVS
and extraction in signoff, and the transistor cells pass the layout checks. coalt::block places and
wires a block from its netlist. It draws sink_bias (the sink's bias network and OTA1, from
design/stim_channel/sink_bias.spice, which the channel's netlist instantiates) by its default rows,
and lib_btied (two NMOS mirrors with their sources and bodies on one rail) from a placement file.
Both pass DRC, LVS and extraction in signoff and the ring check, as do lib_nested, a block with
lib_btied as an instance, and lib_cap, an NMOS with three kit MIM capacitors, two of them of one
size. The channel's netlist is four sub-blocks, and all four (sink, source, switches and
monitor) are drawn and signed off, with the row hold_step on the source's extraction. Their nets
that carry the drivers' current are wired 1 um wide, and each DAC's 1 um source rail leaves sinkdac
at both ends. The wide switches are drawn in fingers of 20 um, so the extracted switches hold 67
transistors. The channel itself is not laid out.
S5's sizes come from a study of its leakage against its charge injection, run by `make s5-sizing`
outside CI (see S5 hold switch). coalt::tgate takes the hold port Z out at the cell's lower edge and
A at its upper edge, and signoff holds the extracted s5's feedthrough from A to Z in the row
hold_feedthrough. The hold node is one cell, hold (design/stim_channel/hold.tcl), with s5 on c1 and MOP beside
them, and coalt::block draws the channel's source sub-block around it. The sink driver of the channel, with a replica loop that holds each
DAC's reference unit at the output units' drain voltage, and the source driver, which copies the
sink's current onto MOP's gate held on c1 through s5, and the compliance monitor (CMP1, CMP2 and
their headroom references VBN and VBP) exist as a schematic (design/stim_channel/stim_channel.spice,
described in Sink driver, Source driver and Compliance monitor). signoff runs the DAC linearity,
LSB, compliance, loop-margin, saturation-margin, charge-balance, settling, alarm and quiescent
benches on it. The saturation benches find each device in the netlist by its nets and size
(benches/devices.py), so that they run on an extracted netlist as well.
`make crossings` runs the drivers' benches outside CI at the corner crossings (see Corner
crossings). Everything not built or not met yet stands in signoff/pending, one row each.

The phase sequencer and alarm latch are written in Verilog (see Phase sequencer and alarm latch).
Icarus runs them alone in `make test`, and `make` builds their Verilator models for ngspice's
d_cosim. The charge and alarm benches drive the channel from the sequencer through d_cosim. The whole
CI run takes about 47 minutes on two cores (see CI time). That is within the 60-minute budget but
over the 35 minutes kept for the extracted channel, so `unmet:ci_time` stands in signoff/pending.

## Folders

| folder | contents |
|---|---|
| tcl/coalt/ | the library |
| tcl/study/ | the unit sizing study |
| design/stim_channel/ | the channel's coalt calls |
| design/library/ | library cells that the channel does not use yet, drawn and signed off |
| design/checks.tcl | the layout checks that `make check-layout` runs |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| benches/ | ngspice testbenches, their post scripts, and the count of their solver work for the CI time document |
| rtl/ | the phase sequencer and alarm latch |
| tests/rtl/ | the sequencer's Icarus bench and the flop check of its outputs |
| tests/tcl/ | the library's tests, run in Magic |
| tests/python/ | tests of the post scripts, with pytest |
| tests/faults/ | planted faults, applied to a copy by signoff |
| tests/cases/, tests/fixtures/ | own test inputs, and files taken from elsewhere |
| doc/ | library manual and design review |
