* coalt::block test inputs, one subcircuit for each case

.subckt bad_line A B VSS
X1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u
M2 B A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends bad_line

.subckt bad_word A B VSS
X1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u
X2 B A w=1u VSS VSS sg13_hv_nmos
.ends bad_word

.subckt unknown_cell A B VSS
X1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u
X2 A B VSS VSS nokit_cell
.ends unknown_cell

.subckt wrong_count A B VSS
X1 A B VSS sg13_hv_nmos w=1u l=0.45u
.ends wrong_count

.subckt multiplied A B VSS
X1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u m=2
.ends multiplied

.subckt too_short A B VSS
X1 A B VSS VSS sg13_hv_nmos w=1u l=0.44u
.ends too_short

.subckt open_port A B C VSS
X1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends open_port

.subckt no_ends A B VSS
X1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u

* P leaves the lower device upwards where Q comes down from the flipped one,
* and P needs the higher track
.subckt clash P Q VSS
X1 P Q Q VSS sg13_hv_nmos w=1u l=0.45u
X2 Q P P VSS sg13_hv_nmos w=1u l=0.45u
.ends clash

.subckt pair_of_devices P Q VSS
X1 P Q Q VSS sg13_hv_nmos w=1u l=0.45u
X2 Q P VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends pair_of_devices

.subckt self_ref A B VSS
X1 A B VSS self_ref
.ends self_ref

* two blocks of pair_of_devices and a device, wired by the parent's router
.subckt two_level P Q R VSS
X1 P Q VSS pair_of_devices
X2 Q R VSS pair_of_devices
XN R P VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends two_level

* P and VSS carry the pair's current and are wired wide
.subckt wide_pair P Q VSS
* coalt::block wide P VSS
X1 P Q VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
X2 Q P VSS VSS sg13_hv_nmos w=1u l=0.45u
XG Q Q P VSS sg13_hv_nmos w=1u l=0.45u
.ends wide_pair

.subckt wide_misspelt P Q VSS
* coalt::block wider P
X1 P Q VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends wide_misspelt

.subckt wide_stranger P Q VSS
* coalt::block wide P NOPE
X1 P Q VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends wide_stranger

.subckt wide_empty P Q VSS
* coalt::block wide
X1 P Q VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends wide_empty

* two MIM capacitors of one size beside a device, and one of the smallest
* size the kit allows (1.14 by 1.145 um, 1.3053 um2)
.subckt caps P Q VSS
XC1 P VSS cap_cmim w=7u l=7u
XN P Q VSS VSS sg13_hv_nmos w=1u l=0.45u
XC2 Q VSS cap_cmim w=7u l=7u
XC3 P Q cap_cmim w=1.14u l=1.145u
.ends caps

.subckt cap_narrow A VSS
XC1 A VSS cap_cmim w=1.135u l=8u
.ends cap_narrow

.subckt cap_short A VSS
XC1 A VSS cap_cmim w=8u l=1.135u
.ends cap_short

.subckt cap_small A VSS
XC1 A VSS cap_cmim w=1.14u l=1.14u
.ends cap_small

.subckt cap_large A VSS
XC1 A VSS cap_cmim w=75u l=75.005u
.ends cap_large

.subckt cap_offgrid A VSS
XC1 A VSS cap_cmim w=7.001u l=7u
.ends cap_offgrid

.subckt cap_third A VSS
XC1 A VSS cap_cmim w=7u l=7u m=2
.ends cap_third

.subckt cap_no_length A VSS
XC1 A VSS cap_cmim w=7u
.ends cap_no_length

* X is named nowhere, and is wide because the mirror's S pins are
.subckt wide_implied D0 D1 DREF G X VSS
XA D0 D1 DREF G X VSS lib_interdigit
XN X G VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends wide_implied

.subckt wide_comment P Q VSS
* coalt::block wide P ; the pair's current
X1 P Q VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends wide_comment
