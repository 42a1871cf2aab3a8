package require coalt

# sink DAC array, as the requirements type it; the study sets the unit later
coalt::mirror sinkdac -dev sg13_hv_nmos -w 4 -l 2 -ratio {1 2 4 8 16} -pattern centroid -dummy 1 -ring psub
