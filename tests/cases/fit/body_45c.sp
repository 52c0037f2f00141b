* sg13_lv_nmos W/L 1/1 um at mos_tt, 45 C, source 0.25 V above the bulk, V_DS 0.1 V
.lib cornerMOSlv.lib mos_tt
vg g 0 0.25
vs s 0 0.25
vd d 0 0.35
vb b 0 0
x1 d g s b sg13_lv_nmos w=1u l=1u ng=1

.control
set num_threads=1
option temp=45
dc vg 0.25 0.35 0.05
let id = -i(vd)
wrdata body.txt id
.endc
.end
