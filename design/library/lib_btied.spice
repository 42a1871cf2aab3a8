* lib_btied: two NMOS mirrors with their sources and bodies on one rail

.subckt lib_btied A0 A1 AREF GA B0 B1 BREF GB VSS
XA A0 A1 AREF GA VSS VSS lib_interdigit
XB B0 B1 BREF GB VSS VSS lib_interdigit
.ends lib_btied
