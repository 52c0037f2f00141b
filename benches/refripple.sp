* refripple: shift of the mean of vref under 20 mV peak-to-peak at 960 MHz on the reference's rail
.param vrail=1.05
.param vdd=1.5
.param vlow=0.5

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../cells/reference/reference.spice

* The rail is vout in the regulator, 1.05 V, not the high tap {vdd}; 10 mV amplitude at 960 MHz.
vrail rail 0 dc {vrail} sin({vrail} 0.01 960meg)
xdut rail vref pbias nbias 0 reference

.control
set num_threads=1

* From the dc point, 3 us at a 50 ps step (about 21 points a cycle). The figure is the mean over
* the last microsecond, and it is printed only when that mean is within 0.03 mV of the mean over
* the microsecond before, so a window taken before the mean settles gives no figure.
op
let vref_dc = v(vref)
set vref_dc = "$&vref_dc"
tran 50p 3u 0 50p
meas tran mean_early avg v(vref) from=1u to=2u
meas tran mean_late avg v(vref) from=2u to=3u
let ripple_mean_shift_mv = (mean_late - $vref_dc) * 1000
let ripple_window_change_mv = abs(mean_late - mean_early) * 1000
print ripple_mean_shift_mv ripple_window_change_mv
if ripple_window_change_mv < 0.03
  let ripple_shift_mv = abs(ripple_mean_shift_mv)
  print ripple_shift_mv
else
  echo "error: the mean of vref still moves between the windows; no ripple_shift_mv"
end
.endc
.end
