* lib_cap: an NMOS with MIM capacitors from its gate and drain to VSS, as the sink's
* compensation capacitors are written, and one of the smallest size that the kit allows
* (1.14 by 1.145 um) from drain to gate

.subckt lib_cap D G VSS
XM D G VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XCG G VSS cap_cmim w=7u l=7u
XCD D VSS cap_cmim w=7u l=7u
XCM D G cap_cmim w=1.14u l=1.145u
.ends lib_cap
