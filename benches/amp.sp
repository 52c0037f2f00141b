* amp: the amplifier on the reference, servoed to a sink current: gain, sense, offset, supply current, boost and loop response
.param vrail=1.05
.param vdd=1.5
.param vlow=0.5
.param sink_w=2u
.param sink_l=1u

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../cells/reference/reference.spice
.include ../cells/amplifier/amplifier.spice

* The rail is vout in the regulator, 1.05 V, not the high tap {vdd}. The amplifier has its own
* source so that its supply current is read apart from the reference's.
vrail rail 0 dc {vrail}
vamp amp_rail 0 dc {vrail}
xref rail vref pbias nbias 0 reference

* load: the driver's LV sink, drain held at 0.5 V
vsink drain 0 dc 0.5
xsink drain gate 0 0 sg13_lv_nmos w={sink_w} l={sink_l}

* target sink current, 1 V per uA
vtarget target 0 dc 2

* Servo on the sink current: vx = vref + offset. A higher vx lowers gate and so the sink current,
* so a current above the target raises vx, at 1e10 V/A about the target. Past 0.3 V the offset
* grows only as a logarithm: a linear servo sent vx to kilovolts when a target was out of reach,
* where the models gave false solutions; now vx ends a few volts off and the checks below see it.
* The offset node is in mV, so that the solver's tolerance on it is a thousandth of that on vx.
* loop open at v(loop) = 0
vloop loop 0 dc 1
boffset servo_offset 0 v = v(loop) * 300 * asinh(1e10 / 0.3 * (-i(vsink) - v(target) * 1e-6))
eservo servo vref servo_offset 0 1m

* The inductor opens the loop at ac and ac 1 reaches vx through the capacitor; at dc the inductor
* is a short and the capacitor open. vxstep and vrefstep step each input alone.
vxstep servo_step servo dc 0
lopen servo_step vx 1e12
cfeed vx acin 1
vac acin 0 dc 0 ac 1
vrefstep amp_vref vref dc 0
xamp amp_rail amp_vref vx pbias nbias gate comp 0 amplifier
ccomp comp 0 1p

.control
set num_threads=1
* The gain's steps of vx are about a microvolt at 60 dB. At reltol=1e-4 the gains of behavioural
* models of known gain came within 0.02 dB; at 1e-5 operating points at -40 C failed.
option reltol=1e-4
* No operating point by transient: with the inductor and capacitor on vx it ended far from dc and
* was taken without an error. A failed operating point must stop its analysis.
optran 1 1 1 0 0 0

* 2 uA point, run's temperature
dc vtarget 1.98 2.02 0.02
let offset = v(vx) - v(vref)
let servo_error = vecmax(abs(-i(vsink) / (v(target) * 1e-6) - 1))
let servo_ok = length(v(gate)) eq 3 and servo_error lt 1e-3 and vecmax(abs(offset)) lt 0.3
let offset = offset[1]
set offset = "$&offset"
let offset_up = offset + 1.5m
set offset_up = "$&offset_up"
set servo_ok = "$&servo_ok"

* Sense, loop open: from the servoed point, vx up by 1 mV; then vx held and the amplifier's vref
* pin up by 1 mV through vrefstep, in series from the reference's vref. Each must move gate by more
* than 10 uV the right way; less is undecided and gives 0. The vx sweep ends half a step past
* 1 mV so that the rounding of the offset in a variable can't drop its second point.
if $servo_ok
  alter vloop dc = 0
  dc vxstep $offset $offset_up 1m
  let vx_ok = length(v(gate)) eq 2
  let vx_falls = v(gate)[1] lt v(gate)[0] - 10u
  set vx_ok = "$&vx_ok"
  set vx_falls = "$&vx_falls"
  alter vxstep dc = $offset
  dc vrefstep 0 1m 1m
  let vref_ok = length(v(gate)) eq 2
  let vref_raises = v(gate)[1] gt v(gate)[0] + 10u
  if $vx_ok and vref_ok
    let sense = $vx_falls and vref_raises
    print sense
  end
  alter vrefstep dc = 0
  alter vxstep dc = 0
  alter vloop dc = 1
end

* Boost, loop open: tail current at vx = vref + 50 mV over that at vx = vref. The tail is the sum
* of the channel currents of the NMOS input devices, read inside their kit subcircuits.
alter vloop dc = 0
save all @n.xamp.xmna.nsg13_lv_nmos[ids] @n.xamp.xmnb.nsg13_lv_nmos[ids]
dc vxstep 0 50m 50m
let tail = @n.xamp.xmna.nsg13_lv_nmos[ids] + @n.xamp.xmnb.nsg13_lv_nmos[ids]
if length(tail) eq 2 and tail[0] gt 0
  let boost = tail[1] / tail[0]
  print boost
end
alter vxstep dc = 0
alter vloop dc = 1

* Rail from 1.15 V to 0.95 V, both sources, servoed at 2 uA. Of the nested sweep's four points
* the first has both at 1.15 V and the last both at 0.95 V, reached from the solution at 1.15 V.
dc vrail 1.15 0.95 -0.2 vamp 1.15 0.95 -0.2
let rail_offset = v(vx) - v(vref)
let rail_error = abs(-i(vsink) / 2u - 1)
let rail_ok = length(rail_offset) eq 4 and rail_error[0] lt 1e-3 and rail_error[3] lt 1e-3
if rail_ok and abs(rail_offset[0]) lt 0.3 and abs(rail_offset[3]) lt 0.3
  let offset_rail_mv_per_v = abs(rail_offset[0] - rail_offset[3]) / 0.2 * 1000
  print offset_rail_mv_per_v
end

* Open-loop response at 2 uA. Its phase is that of -v(gate)/v(vx), 0 deg at low frequency,
* since the regulator's loop takes the inversion; the margin is 180 deg plus phase_deg.
if $servo_ok
  ac dec 100 1 1g
  let loop_gain = mag(v(gate) / v(vx))
  let loop_phase = cph(-v(gate) / v(vx)) * 180 / pi
  if loop_gain[0] gt 1 and vecmin(loop_gain) lt 1
    meas ac unity_hz when loop_gain=1 fall=1
    meas ac unity_phase find loop_phase when loop_gain=1 fall=1
    let ugf_hz = unity_hz
    let phase_deg = unity_phase
    print ugf_hz phase_deg
  end
end

* offset drift, 2 uA
dc temp 125 -40 -5
let input_offset = v(vx) - v(vref)
let servo_error = vecmax(abs(-i(vsink) / 2u - 1))
let drift_ok = length(input_offset) eq 34 and servo_error lt 1e-3 and vecmax(abs(input_offset)) lt 0.3
if drift_ok
  let offset_drift_mv = (vecmax(input_offset) - vecmin(input_offset)) * 1000
  print offset_drift_mv
end

* Gain from the servoed points at 0.99 and 1.01 times each target; the middle point at 2 uA gives
* the offset at 27 C and the supply current at 125 C. A point off its target prints no gain, and
* then gain_db is not printed either.
set temps = ( -40 27 125 )
set temp_names = ( cold room hot )
set targets = ( 0.2 2 4 )
set target_names = ( "200na" "2ua" "4ua" )
set gains_found = 0
foreach t 1 2 3
  option temp=$temps[$t]
  foreach c 1 2 3
    let low = $targets[$c] * 0.99
    let high = $targets[$c] * 1.01
    let step = $targets[$c] * 0.01
    set low = "$&low"
    set high = "$&high"
    set step = "$&step"
    dc vtarget $low $high $step
    let input = v(vx) - v(vref)
    let servo_error = vecmax(abs(-i(vsink) / (v(target) * 1e-6) - 1))
    let point_ok = length(v(gate)) eq 3 and servo_error lt 1e-3 and vecmax(abs(input)) lt 0.3
    if point_ok
      let gain = abs((v(gate)[2] - v(gate)[0]) / (input[2] - input[0]))
      let gain_db_$target_names[$c]_$temp_names[$t] = db(gain)
      print gain_db_$target_names[$c]_$temp_names[$t]
      if $gains_found eq 0
        let least = db(gain)
      else
        let least = $gain_least
        if db(gain) lt least
          let least = db(gain)
        end
      end
      set gain_least = "$&least"
      let found = $gains_found + 1
      set gains_found = "$&found"
      if $c eq 2 and $t eq 2
        let offset_mv = (v(vx)[1] - v(vref)[1]) * 1000
        print offset_mv
      end
      if $c eq 2 and $t eq 3
        let current_ua = -i(vamp)[1] * 1e6
        print current_ua
      end
    end
  end
end
if $gains_found eq 9
  let gain_db = $gain_least
  print gain_db
end

.endc
.end
