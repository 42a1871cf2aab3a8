package require coalt

# unit size from the sizing study, build/sizes.tcl
source $env(COALT_SIZES)

# sink DAC array: the call of the requirements, at the study's unit size
coalt::mirror sinkdac -dev sg13_hv_nmos -w $unit_w -l $unit_l -ratio {1 2 4 8 16} -pattern centroid -dummy 1 -ring psub
