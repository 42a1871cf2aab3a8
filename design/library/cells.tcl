package require coalt

# library cells that the channel does not use yet, kept so that each
# device, ring and pattern is drawn, checked and signed off
coalt::mirror lib_pmirror -dev sg13_hv_pmos -w 2 -l 1 -ratio {1 3} -ref 0 -pattern centroid -dummy 1 -ring nwell
coalt::mirror lib_interdigit -dev sg13_hv_nmos -w 1 -l 0.5 -ratio {2 2} -ref 1 -pattern interdigit -dummy 1 -ring psub
coalt::mirror lib_row -dev sg13_hv_pmos -w 1 -l 0.5 -ratio {2 1} -ref 0 -pattern row -dummy 1 -ring nwell

# six calls of the fixed list in tests/cases/mirror_calls.txt, five of them with three or
# more groups of odd unit count
coalt::mirror lib_m00 -dev sg13_hv_pmos -w 8.395 -l 1.135 -ratio {8 8 7 5 7} -ref 1 -pattern centroid -dummy 2 -ring nwell
coalt::mirror lib_m24 -dev sg13_hv_pmos -w 4.865 -l 3.71 -ratio {7 7 7 1 6} -ref 0 -pattern centroid -dummy 1 -ring nwell
coalt::mirror lib_m32 -dev sg13_hv_pmos -w 3.435 -l 1.28 -ratio {2 7 1} -ref 1 -pattern centroid -dummy 1 -ring nwell
coalt::mirror lib_m33 -dev sg13_hv_pmos -w 0.875 -l 3.39 -ratio {7 7} -ref 1 -pattern abba -dummy 2 -ring nwell
coalt::mirror lib_m30 -dev sg13_hv_nmos -w 3.655 -l 0.68 -ratio {7 3 1} -ref 1 -pattern abab -dummy 2 -ring psub
coalt::mirror lib_m39 -dev sg13_hv_nmos -w 0.865 -l 0.995 -ratio {7 2 1 4} -ref 1 -pattern row -dummy 1 -ring psub

# single devices whose D and S carry a driver's current on wide Metal2
coalt::device lib_wide -dev sg13_hv_nmos -w 20 -l 0.45 -nf 4 -wide {D S}
coalt::device lib_pwide -dev sg13_hv_pmos -w 16 -l 1 -nf 4 -wide S

# two NMOS mirrors whose S and B are tied in the block, one of them flipped onto the channel between the rows
set here [file dirname [info script]]
coalt::block lib_btied -netlist [file join $here lib_btied.spice] -place [file join $here lib_btied.place]

# a block of blocks: lib_btied placed and wired as an instance
coalt::block lib_nested -netlist [file join $here lib_nested.spice]

# kit MIM capacitors beside a transistor, two of them of one size
coalt::block lib_cap -netlist [file join $here lib_cap.spice]
