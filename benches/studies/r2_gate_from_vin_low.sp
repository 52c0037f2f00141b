* R2 control voltage from vin_low: PMOS source into a diode-connected LV NMOS near 0.42 V
.lib cornerMOSlv.lib mos_tt
.param vl=0.45
vl vin 0 {vl}
* PMOS current source, V_SG held at 0.3 V from vin_low
vg vin pg 0.3
xp g pg vin vin sg13_lv_pmos w=20u l=1u
xn g g 0 0 sg13_lv_nmos w=0.3u l=20u
.control
set num_threads=1
dc vl 0.433 0.567 0.001
meas dc g_low find v(g) at=0.433
meas dc g_nom find v(g) at=0.45
meas dc g_high find v(g) at=0.567
meas dc i_nom find i(vl) at=0.45
let slope = (g_high - g_low) / 0.134
print slope
.endc
.end
