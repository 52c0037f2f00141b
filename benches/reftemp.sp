* reftemp: the reference on its own rail over temperature and rail, its start-up from zero and its cold bias
.param vrail=1.05
.param vdd=1.5
.param vlow=0.5

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../cells/reference/reference.spice

* The rail is vout in the regulator, 1.05 V, not the high tap {vdd}.
vrail rail 0 dc {vrail}
xdut rail vref pbias nbias 0 reference

* the run's temperature as a voltage, for the control block; it touches no node of the circuit
btemp runtemp 0 v=temper

* one amplifier tail on nbias, the size of the cell's own nbias diode, carries the unit current
vtail tail 0 dc 0.5
xtail tail nbias 0 0 sg13_lv_nmos w=0.3u l=20u

.control
set num_threads=1
set wr_singlescale

* start-up from zero at the run's temperature; the post script finds the settling time against the
* dc value at that temperature, which the temperature sweep below gives. A plain op from scratch
* failed to converge at tt, -40 C, 0.95 V, and a rail ramp in dc at some sizings at -40 C.
let rail_v = @vrail[dc]
set rail_value = "$&rail_v"
alter @vrail[pwl] = [ 0 0 1e-6 $rail_value ]
tran 20n 40u 0 20n
wrdata reftemp_settle.dat v(vref)
let run_temp = v(runtemp)[0]
set run_temp = "$&run_temp"

* back to a constant rail: after the ramp, ngspice's dc analyses may take the ramp's start
alter @vrail[pwl] = [ 0 $rail_value 1 $rail_value ]

* temperature from hot to cold, box method with vnom at 27 C; the bias current into the tail is
* read from this sweep, because a separate op at -40 C and 0.95 V converged to a wrong tail current
* (15 nA off the device's own current) while the sweep, which follows the solution down from 125 C,
* agreed with the end of a 40 us transient within 1 nA
dc temp 125 -40 -1
wrdata reftemp_tc.dat v(vref)
meas dc vref_dc find v(vref) at=$run_temp
echo "vref_dc_v = $&vref_dc" > reftemp_settle.txt
meas dc vref_v find v(vref) at=27
meas dc vref_max max v(vref)
meas dc vref_min min v(vref)
meas dc isupply find i(vrail) at=27
meas dc isupply_hot find i(vrail) at=125
meas dc itail_cold find i(vtail) at=-40
let tc_ppm = (vref_max - vref_min) / (vref_v * 165) * 1e6
let iref_na = -isupply * 1e9
let iref_hot_na = -isupply_hot * 1e9
let bias_cold_na = -itail_cold * 1e9
print tc_ppm iref_na iref_hot_na bias_cold_na
echo "tc_ppm = $&tc_ppm" > reftemp_tc.txt

* largest deviation from the 27 C value, at vout through the divider's gain of 1.05 V / vref
let rise = vref_max - vref_v
let fall = vref_v - vref_min
let drift_vref_mv = (rise + fall + abs(rise - fall)) / 2 * 1000
let drift_mv = drift_vref_mv * 1.05 / vref_v
print drift_vref_mv drift_mv

* rail sensitivity at both ends and the middle of the range, swept down from the top of the rail;
* each figure is kept in a variable because the next sweep opens a new plot
option temp=-40
dc vrail 1.15 0.95 -0.01
meas dc rail_high find v(vref) at=1.15
meas dc rail_low find v(vref) at=0.95
let rail_cold_mv_per_v = abs(rail_high - rail_low) / 0.2 * 1000
print rail_cold_mv_per_v
set rail_cold = "$&rail_cold_mv_per_v"
option temp=27
dc vrail 1.15 0.95 -0.01
meas dc rail_high find v(vref) at=1.15
meas dc rail_low find v(vref) at=0.95
let rail_room_mv_per_v = abs(rail_high - rail_low) / 0.2 * 1000
print rail_room_mv_per_v
set rail_room = "$&rail_room_mv_per_v"
option temp=125
dc vrail 1.15 0.95 -0.01
meas dc rail_high find v(vref) at=1.15
meas dc rail_low find v(vref) at=0.95
let rail_hot_mv_per_v = abs(rail_high - rail_low) / 0.2 * 1000
print rail_hot_mv_per_v
let rail_two = ($rail_cold + $rail_room + abs($rail_cold - $rail_room)) / 2
let rail_mv_per_v = (rail_two + rail_hot_mv_per_v + abs(rail_two - rail_hot_mv_per_v)) / 2
print rail_mv_per_v

.endc
.end
