* Ganrz gate network: power-up, calibration park sequence, then transmit
.include ../blocks/ganrz_gatenet.sp
.include ../blocks/ganrz_array.sp
.include ../blocks/ganrz_cell.sp
.include stimulus.sp

* control in 32 ns steps: reset held through power-up for 3, restore 12, sample 4, park 8,
* search 16, unpark 12, then transmit
vshunt shunt_in 0 pwl(0 0 10n {vdd} 480n {vdd} 480.1n 0 608n 0 608.1n {vdd} 1760n {vdd} 1760.1n 0)
vbypass bypass_in 0 pwl(0 0 10n {vdd} 480n {vdd} 480.1n 0 1376n 0 1376.1n {vdd} 1760n {vdd} 1760.1n 0)
vhrst hrst_in 0 pwl(0 0 10n {vdd} 480n {vdd} 480.1n 0)
vsample sample_in 0 pwl(0 0 480n 0 480.1n {vdd} 608n {vdd} 608.1n 0)
vhold hold_in 0 pwl(0 0 608n 0 608.1n {vdd} 1376n {vdd} 1376.1n 0)

.include gatenet_rig.sp

.control
save v(g) v(lo) v(xgn.hv) v(xgn.vr) i(vddg) v(vddg)
* 50 ps steps read the crest within about 1 mV and keep the run short on the extracted array
tran 20p 1960n 0 50p

* pad, and the LO at G over the last 100 ns of transmit
meas tran pad_sample min v(lo) from=496n to=606n
meas tran pad_transmit min v(lo) from=1776n to=1960n
meas tran gmax max v(g) from=1860n to=1960n
meas tran gmin min v(g) from=1860n to=1960n
meas tran vdc_v avg v(g) from=1860n to=1960n
let pad_min_v = pad_sample
if pad_transmit lt pad_min_v
  let pad_min_v = pad_transmit
end
let lo_amp_v = (gmax - gmin)/2

* crest in the last sample step, and the park level over the search
meas tran crest_v max v(g) from=576n to=608n
meas tran park_v avg v(g) from=864n to=1376n
meas tran park_start avg v(g) from=864n to=880n
meas tran park_end avg v(g) from=1360n to=1376n
meas tran park_settled avg v(g) from=848n to=864n
meas tran rmax max v(g) from=1296n to=1376n
meas tran rmin min v(g) from=1296n to=1376n
let park_error_pct = 100*(park_v - crest_v)/(crest_v - vdc_v)
let park_droop_mv = 1000*(park_end - park_start)
let park_ripple_mv = 1000*(rmax - rmin)/2
let park_settle_mv = 1000*(park_settled - park_v)

* sampler, change of the held level over the last sample step
meas tran held_a avg v(xgn.hv) from=574n to=576n
meas tran held_b avg v(xgn.hv) from=606n to=608n
let sample_settle_mv = 1000*(held_b - held_a)

* G at the end of unpark against the replica level. G's mean in transmit settles about 10 mV higher,
* because the gate capacitance rectifies the LO, and that is no error of the unpark.
meas tran unpark_end avg v(g) from=1744n to=1760n
meas tran vr_v avg v(xgn.vr) from=1860n to=1960n
let unpark_error_mv = 1000*abs(unpark_end - vr_v)

* half-width of the trough below V_DC - 0.1 V
let vzero = vdc_v - 0.1
meas tran tz_fall when v(g)=$&vzero fall=1 from=1897n
meas tran tz_rise when v(g)=$&vzero rise=1 from=1897n
let zero_ps = 1e12*(tz_rise - tz_fall)/2

* gate network power in transmit
let pg = -i(vddg)*v(vddg)
meas tran pg_avg avg pg from=1860n to=1960n
let power_mw = 1000*pg_avg
meas tran pg_park avg pg from=864n to=1376n
let park_power_mw = 1000*pg_park

print pad_min_v lo_amp_v vdc_v crest_v park_v park_error_pct park_droop_mv park_ripple_mv
print unpark_error_mv zero_ps power_mw park_settle_mv sample_settle_mv vr_v park_power_mw
.endc
.end
