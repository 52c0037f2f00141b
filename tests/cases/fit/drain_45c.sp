* sg13_lv_nmos W/L 1/1 um at mos_tt, 45 C, gate 0.1 V, drain from 0.1 V to 0.4 V
.lib cornerMOSlv.lib mos_tt
vg g 0 0.1
vd d 0 0.1
vb b 0 0
x1 d g 0 b sg13_lv_nmos w=1u l=1u ng=1

.control
set num_threads=1
option temp=45
dc vd 0.1 0.4 0.3
let id = -i(vd)
wrdata drain.txt id
.endc
.end
