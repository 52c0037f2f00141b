* reftemp: reference over temperature and vin_low, and its start-up from zero
.param vlow=0.5
.param vdd=1.5

* the CTAT branch carries femtoamperes at -40 C in the slow corner
.option abstol=1e-15

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../cells/reference/reference.spice

* dc value for op and sweeps, a 1 us ramp from zero for the transient
vlow vin_low 0 dc {vlow} pwl(0 0 1u {vlow})
xdut vin_low vref pbias nbias 0 reference

.control
set num_threads=1

* start-up from zero at the run's temperature; at -40 C the CTAT branch
* carries picoamperes into about 1 pF, so the run is 2 s long
op
set vref_dc = $&v(vref)
tran 10u 2 0 10m uic
meas tran vref_end find v(vref) at=2
let vref_dc_tran_mv = abs(vref_end - $vref_dc) * 1000
print vref_dc_tran_mv

* temperature from hot to cold, box method with vnom at 27 C
dc temp 125 -40 -1
wrdata reftemp_tc.dat v(vref)
meas dc vref_v find v(vref) at=27
meas dc vref_max max v(vref)
meas dc vref_min min v(vref)
meas dc isupply find i(vlow) at=27
meas dc isupply_hot find i(vlow) at=125
let tc_ppm = (vref_max - vref_min) / (vref_v * 165) * 1e6
let iref_na = -isupply * 1e9
let iref_hot_na = -isupply_hot * 1e9
print tc_ppm iref_na iref_hot_na
echo "tc_ppm = $&tc_ppm" > reftemp_tc.txt

* line sensitivity at 27 C
option temp=27
dc vlow 0.43 0.57 0.001
meas dc vref_low find v(vref) at=0.433
meas dc vref_high find v(vref) at=0.567
let vref_line_mv_per_v = (vref_high - vref_low) / 0.134 * 1000
print vref_line_mv_per_v
.endc
.end
