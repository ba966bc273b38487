* Ganrz gate network: a reset in the middle of the search, then a second calibration start
* The first calibration samples the crest after power-up and parks G there. Eight steps into the
* search RST_N falls: the sequencer restarts with its twelve restore steps (pad switch open, R_B
* bypassed, hold cleared) and samples the crest again. The second park level is judged against the
* first crest, which was taken on a gate at rest.
.include ../blocks/ganrz_gatenet.sp
.include ../blocks/ganrz_array.sp
.include ../blocks/ganrz_cell.sp
.include stimulus.sp

* control in 32 ns steps: reset and restore 15, sample 4, park 8, search 8. RST_N falls at 1120 ns
* for three clocks; the restore controls take effect at once and hold through the synchroniser's two
* clocks and the twelve restore steps, to 1528 ns; then sample 4, park 8, search 4
vshunt shunt_in 0 pwl(0 0 10n {vdd} 480n {vdd} 480.1n 0 608n 0 608.1n {vdd} 1528n {vdd} 1528.1n 0 1656n 0 1656.1n {vdd})
vbypass bypass_in 0 pwl(0 0 10n {vdd} 480n {vdd} 480.1n 0 1120n 0 1120.1n {vdd} 1528n {vdd} 1528.1n 0)
vhrst hrst_in 0 pwl(0 0 10n {vdd} 480n {vdd} 480.1n 0 1120n 0 1120.1n {vdd} 1528n {vdd} 1528.1n 0)
vsample sample_in 0 pwl(0 0 480n 0 480.1n {vdd} 608n {vdd} 608.1n 0 1528n 0 1528.1n {vdd} 1656n {vdd} 1656.1n 0)
vhold hold_in 0 pwl(0 0 608n 0 608.1n {vdd} 1120n {vdd} 1120.1n 0 1656n 0 1656.1n {vdd})

.include gatenet_rig.sp

.control
save v(g) v(xgn.vr)
* 50 ps steps read the crest within about 1 mV and keep the run short on the extracted array
tran 20p 2040n 0 50p

* the first crest and G's DC level before it, then the park level after the restart
meas tran vdc_v avg v(g) from=416n to=480n
meas tran crest_v max v(g) from=576n to=608n
meas tran park_first avg v(g) from=864n to=1120n
meas tran crest_again max v(g) from=1624n to=1656n
meas tran park_again avg v(g) from=1912n to=2040n
let first_park_error_pct = 100*(park_first - crest_v)/(crest_v - vdc_v)
let restart_crest_error_pct = 100*(crest_again - crest_v)/(crest_v - vdc_v)
let restart_park_error_pct = 100*(park_again - crest_v)/(crest_v - vdc_v)
print vdc_v crest_v crest_again first_park_error_pct restart_crest_error_pct restart_park_error_pct
.endc
.end
