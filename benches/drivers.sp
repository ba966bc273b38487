* ganrz_drivers: clock to switch gate timing, edges, held gates, power and park, loaded by the array
.include ../blocks/ganrz_cell.sp
.include ../blocks/ganrz_array.sp
.include ../blocks/ganrz_drivers.sp

* supplies, ramped so the latches start from a transient
vdrv vdrv 0 pwl 0 0 1n {vdd}
vsup vsup 0 pwl 0 0 1n {vdd}

* 250 MHz clock, rising 50 % points at 2.05 ns + 4 ns k
vclk clks 0 pulse 0 {vdd} 2n 100p 100p 1.9n 4n
rclk clks clk 50

* data, changing at 4 ns k, half a period from the clock edges
* edges 0 to 7: every cell toggles each period
* edges 8 to 19: codes 6, 2, 2, 6 repeating
* edges 20 on: every cell toggles again, under park
vdlo dlos 0 pwl 0 0 3.95n 0 4.05n {vdd} 7.95n {vdd} 8.05n 0 11.95n 0 12.05n {vdd} 15.95n {vdd}
+ 16.05n 0 19.95n 0 20.05n {vdd} 23.95n {vdd} 24.05n 0 27.95n 0 28.05n {vdd}
+ 79.95n {vdd} 80.05n 0 83.95n 0 84.05n {vdd} 87.95n {vdd} 88.05n 0 91.95n 0 92.05n {vdd}
+ 95.95n {vdd} 96.05n 0
vdmid dmids 0 pwl 0 0 3.95n 0 4.05n {vdd} 7.95n {vdd} 8.05n 0 11.95n 0 12.05n {vdd} 15.95n {vdd}
+ 16.05n 0 19.95n 0 20.05n {vdd} 23.95n {vdd} 24.05n 0 27.95n 0 28.05n {vdd}
+ 35.95n {vdd} 36.05n 0 43.95n 0 44.05n {vdd} 51.95n {vdd} 52.05n 0 59.95n 0 60.05n {vdd}
+ 67.95n {vdd} 68.05n 0 75.95n 0 76.05n {vdd}
+ 79.95n {vdd} 80.05n 0 83.95n 0 84.05n {vdd} 87.95n {vdd} 88.05n 0 91.95n 0 92.05n {vdd}
+ 95.95n {vdd} 96.05n 0
vdhi dhis 0 pwl 0 0 3.95n 0 4.05n {vdd} 7.95n {vdd} 8.05n 0 11.95n 0 12.05n {vdd} 15.95n {vdd}
+ 16.05n 0 19.95n 0 20.05n {vdd} 23.95n {vdd} 24.05n 0 27.95n 0 28.05n {vdd} 31.95n {vdd} 32.05n 0
+ 83.95n 0 84.05n {vdd} 87.95n {vdd} 88.05n 0 91.95n 0 92.05n {vdd} 95.95n {vdd} 96.05n 0
rd0 dlos d0 50
rd1 dlos d1 50
rd2 dmids d2 50
rd3 dmids d3 50
rd4 dmids d4 50
rd5 dmids d5 50
rd6 dhis d6 50
rd7 dhis d7 50

* park from 82 ns with cell 2 selected; SEL rises after PARK
vpark parks 0 pwl 0 0 82n 0 82.1n {vdd}
vsel sels 0 pwl 0 0 83n 0 83.1n {vdd}
xbp parks 0 0 vsup vsup park sky130_fd_sc_hd__buf_2
xbs sels 0 0 vsup vsup sel2 sky130_fd_sc_hd__buf_2
xbz 0 0 0 vsup vsup sel0 sky130_fd_sc_hd__buf_2

* block under test
xdrv clk d7 d6 d5 d4 d3 d2 d1 d0 park sel0 sel0 sel0 sel0 sel0 sel2 sel0 sel0
+ swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 vdrv 0 ganrz_drivers

* array load: G at a DC level near threshold, outputs into 50 ohm, calibration lines into 1 kohm
vg g 0 0.6
xarr outp outn cal calref g park swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 sel0 sel0 sel0 sel0 sel0 sel2 sel0 sel0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vsup 0 ganrz_array
rop outp vsup 50
ron outn vsup 50
rcal cal vsup 1k
rcalref calref vsup 1k

* KLU solves the matrix
.option klu

.control
save clk vdrv i(vdrv) swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7
tran 1p 100n 0 10p

meas tran vsupply find v(vdrv) at=40n
let lo = 0.2*vsupply
let hi = 0.8*vsupply
let half = 0.5*vsupply

* timing at edge 5 (SWP rises) and edge 6 (SWP falls)
meas tran tclkr when v(clk)=$&half rise=6
meas tran tclkf when v(clk)=$&half rise=7
let dr = vector(8)
let df = vector(8)
let vr = vector(8)
let vf = vector(8)
let pr = vector(8)
let pf = vector(8)
let nr = vector(8)
let nf = vector(8)
let droop = vector(32)
let over = vector(8)
foreach k 0 1 2 3 4 5 6 7
  meas tran tcr when v(swp$k)=v(swn$k) td=22n
  meas tran vcr find v(swp$k) when v(swp$k)=v(swn$k) td=22n
  meas tran tcf when v(swp$k)=v(swn$k) td=26n
  meas tran vcf find v(swp$k) when v(swp$k)=v(swn$k) td=26n
  meas tran prise trig v(swp$k) val=$&lo td=22n rise=1 targ v(swp$k) val=$&hi td=22n rise=1
  meas tran pfall trig v(swp$k) val=$&hi td=26n fall=1 targ v(swp$k) val=$&lo td=26n fall=1
  meas tran nfall trig v(swn$k) val=$&hi td=22n fall=1 targ v(swn$k) val=$&lo td=22n fall=1
  meas tran nrise trig v(swn$k) val=$&lo td=26n rise=1 targ v(swn$k) val=$&hi td=26n rise=1
  let dr[$k] = tcr - tclkr
  let df[$k] = tcf - tclkf
  let vr[$k] = vcr
  let vf[$k] = vcf
  let pr[$k] = prise
  let pf[$k] = pfall
  let nr[$k] = nrise
  let nf[$k] = nfall

  * held levels through the falling CLK edge and the data change that follows
  meas tran hp min v(swp$k) from=22.6n to=26n
  meas tran hn max v(swn$k) from=22.6n to=26n
  meas tran lp max v(swp$k) from=26.6n to=30n
  meas tran ln min v(swn$k) from=26.6n to=30n
  meas tran op max v(swp$k) from=22.6n to=26n
  let droop[4*$k] = vsupply - hp
  let droop[4*$k+1] = hn
  let droop[4*$k+2] = lp
  let droop[4*$k+3] = vsupply - ln
  let over[$k] = op - vsupply
end

* held switch gates between changes of the middle cells, three clock edges in each window
* Peak to peak, so a gate that rises at one edge and dips at the next counts both.
let bump = vector(32)
foreach k 0 1 2 3 4 5 6 7
  meas tran bpmax max v(swp$k) from=55n to=62n
  meas tran bpmin min v(swp$k) from=55n to=62n
  meas tran bnmax max v(swn$k) from=55n to=62n
  meas tran bnmin min v(swn$k) from=55n to=62n
  let bump[4*$k] = bpmax - bpmin
  let bump[4*$k+1] = bnmax - bnmin
  meas tran bpmax max v(swp$k) from=63n to=70n
  meas tran bpmin min v(swp$k) from=63n to=70n
  meas tran bnmax max v(swn$k) from=63n to=70n
  meas tran bnmin min v(swn$k) from=63n to=70n
  let bump[4*$k+2] = bpmax - bpmin
  let bump[4*$k+3] = bnmax - bnmin
end

* power over eight periods of the 6, 2, 2, 6 pattern
meas tran idrv avg i(vdrv) from=47n to=79n

* park, cell 2 selected
let pk = vector(8)
let nk = vector(7)
let j = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran swpk max v(swp$k) from=86n to=100n
  let pk[$k] = swpk
end
foreach k 0 1 3 4 5 6 7
  meas tran swnk min v(swn$k) from=86n to=100n
  let nk[j] = swnk
  let j = j + 1
end
meas tran swnsel max v(swn2) from=86n to=100n

let two = vector(2)
let two[0] = vecmax(pr)
let two[1] = vecmax(nr)
let rise_ps = vecmax(two)*1e12
let two[0] = vecmax(pf)
let two[1] = vecmax(nf)
let fall_ps = vecmax(two)*1e12
let delay_ps = (mean(dr) + mean(df))/2*1e12
let delay_rise_ps = mean(dr)*1e12
let delay_fall_ps = mean(df)*1e12
let two[0] = vecmax(dr) - vecmin(dr)
let two[1] = vecmax(df) - vecmin(df)
let skew_ps = vecmax(two)*1e12
let cross_v = (mean(vr) + mean(vf))/2
let two[0] = vecmin(vr)
let two[1] = vecmin(vf)
let cross_min_v = vecmin(two)
let power_mw = -idrv*vsupply*1e3
let hold_droop_v = vecmax(droop)
let hold_overshoot_v = vecmax(over)
let bump_mv = vecmax(bump)*1e3
let park_swp_max_v = vecmax(pk)
let park_swn_sel_v = swnsel
let park_swn_other_min_v = vecmin(nk)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "skew_ps = $&skew_ps"
echo "cross_v = $&cross_v"
echo "cross_min_v = $&cross_min_v"
echo "power_mw = $&power_mw"
echo "hold_droop_v = $&hold_droop_v"
echo "hold_overshoot_v = $&hold_overshoot_v"
echo "bump_mv = $&bump_mv"
echo "park_swp_max_v = $&park_swp_max_v"
echo "park_swn_sel_v = $&park_swn_sel_v"
echo "park_swn_other_min_v = $&park_swn_other_min_v"
.endc

.end
