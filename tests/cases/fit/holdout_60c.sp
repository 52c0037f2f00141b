* sg13_lv_nmos W/L 1/1 um at mos_tt, 60 C, drain 0.2 V
.lib cornerMOSlv.lib mos_tt
vg g 0 0
vd d 0 0.2
vb b 0 0
x1 d g 0 b sg13_lv_nmos w=1u l=1u ng=1

.control
set num_threads=1
option temp=60
dc vg 0 0.1 0.05
let id = -i(vd)
wrdata holdout.txt id
.endc
.end
