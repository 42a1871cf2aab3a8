package require coalt

# library cells that the channel does not use yet, kept so that each
# device, ring and pattern is drawn, checked and signed off
coalt::mirror lib_pmirror -dev sg13_hv_pmos -w 2 -l 1 -ratio {1 3} -ref 0 -pattern centroid -dummy 1 -ring nwell
coalt::mirror lib_interdigit -dev sg13_hv_nmos -w 1 -l 0.5 -ratio {2 2} -ref 1 -pattern interdigit -dummy 1 -ring psub
coalt::mirror lib_row -dev sg13_hv_pmos -w 1 -l 0.5 -ratio {2 1} -ref 0 -pattern row -dummy 1 -ring nwell
