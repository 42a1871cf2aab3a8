* a wide line above its subcircuit, where coalt::block would not read it
* coalt::block wide P
.subckt wide_outside P Q VSS
X1 P Q VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends wide_outside
