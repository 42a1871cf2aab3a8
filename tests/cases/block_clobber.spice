* coalt::block inputs whose cells would land on a file the call must not write

.subckt blk2 A B VSS
XM1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u
XM2 B A VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends blk2

* X1 places the cell blk3_xm1, the name that XM1 would be drawn as
.subckt blk3 A B VSS
X1 A B VSS VSS blk3_xm1
XM1 B A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends blk3

* the resistor of XR1 is drawn as blk4_xr1_device, the cell of XR1_DEVICE
.subckt blk4 A B VSS
XR1 A B VSS rppd w=0.5u l=1u
XR1_DEVICE A B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends blk4

* XM1 and xm1 are both drawn as blk5_xm1, with different sizes
.subckt blk5 A B VSS
XM1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u
xm1 B A VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends blk5

* XC1 and xc1 are both drawn as blk6_xc1, with different sizes
.subckt blk6 A B VSS
XC1 A VSS cap_cmim w=7u l=7u
xc1 B VSS cap_cmim w=4u l=3u
.ends blk6

* XC1 is drawn as blk7_xc1
.subckt blk7 A VSS
XC1 A VSS cap_cmim w=7u l=7u
.ends blk7
