* Ganrz park hold loop: gate network OTA and crest follower in HOLD, loop gain by double injection
.include ../blocks/ganrz_cell.sp
.include ../blocks/ganrz_array.sp
.include ../blocks/ganrz_gatenet.sp
.include ../blocks/ganrz_comparator.sp
.include stimulus.sp

vdd vdd 0 {vdd}

* LO source at rest behind the open pad switch
rlo 0 lob 50
clo lob lo {lo_dc_block}

* gate network in HOLD: pad switch open, R_B open, bypass, restore and sample off
vshunt shunt_in 0 {vdd}
vhold hold_in 0 {vdd}
xbs shunt_in 0 0 vdd vdd shunt sky130_fd_sc_hd__buf_2
xbb 0 0 0 vdd vdd bypass sky130_fd_sc_hd__buf_2
xbr 0 0 0 vdd vdd hrst sky130_fd_sc_hd__buf_2
xbp 0 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbh hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xgn lo g shunt bypass hrst sample hold vdd 0 ganrz_gatenet

* HV floats on its capacitor in HOLD. A source behind 1 Gohm gives it the DC level that a crest
* sample would leave and lets it float at every frequency of the AC run.
vheld heldsrc 0 0.55
rheld heldsrc xgn.hv 1g

* array in park, cell 2 under test at trim code 16, the other cells steered to OUTN
ven ena 0 {vdd}
xbuf_park ena 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
vstrobe stra 0 0
xbuf_strobe stra 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xarr outp outn cal calref g park 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd vdd 0 0 0 0 0 vdd 0 0
+ vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0
+ vdd 0 ganrz_array
rop outp vdd 50
ron outn vdd 50
xcomp cal calref strobe park comp vdd 0 ganrz_comparator
xload comp 0 0 vdd vdd compbuf sky130_fd_sc_hd__buf_1

* Loop opened between the follower and the OTA input by Middlebrook's double injection. The series
* source sits across xgn.xra and holds 0 V at DC, so the operating point is that of the closed loop.
vinj xgn.sfa xgn.sf dc 0 ac 1
iinj 0 xgn.sf dc 0 ac 0

.control
save v(g) v(xgn.vr) v(xgn.sf) v(xgn.sfa) v(xgn.hv) v(xgn.tail) i(vinj)

* held level set by secant steps so that the closed loop parks G 0.4 V above the replica
op
set g_last = "$&v(g)"
set held_last = "$&@vheld[dc]"
let held = @vheld[dc] + v(xgn.vr) + 0.4 - v(g)
alter vheld dc = $&held
repeat 3
  op
  let slope = (v(g) - $g_last)/(@vheld[dc] - $held_last)
  set g_last = "$&v(g)"
  set held_last = "$&@vheld[dc]"
  let held = @vheld[dc] + (v(xgn.vr) + 0.4 - v(g))/slope
  alter vheld dc = $&held
end
op
let park_g_v = v(g)
let park_vr_v = v(xgn.vr)
let park_sf_v = v(xgn.sf)
let tail_v = v(xgn.tail)
echo "park_g_v = $&park_g_v"
echo "park_vr_v = $&park_vr_v"
echo "park_sf_v = $&park_sf_v"
echo "tail_v = $&tail_v"

* voltage injection: Tv = -v(sf)/v(sfa)
ac dec 40 1k 10g
let tv = -v(xgn.sf)/v(xgn.sfa)
set voltage_plot = $curplot

* current injection into SF: Ti = (current into the follower side)/(current into the OTA side)
alter @iinj[acmag] = 1
alter @vinj[acmag] = 0
ac dec 40 1k 10g
let iforward = -i(vinj)
let ti = (1 - iforward)/iforward

let tv = {$voltage_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac loop_gain_low find loop_db at=1k
meas ac unity_frequency when loop_db=0
meas ac crossover_phase find loop_deg when loop_db=0
let dc_loop_gain_db = loop_gain_low
let unity_gain_mhz = unity_frequency/1e6
let phase_margin_deg = 180 + crossover_phase
echo "dc_loop_gain_db = $&dc_loop_gain_db"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
