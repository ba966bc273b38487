* ganrz_comparator decisions at half an LSB with the array in park
.include ../blocks/ganrz_cell.sp
.include ../blocks/ganrz_array.sp
.include ../blocks/ganrz_comparator.sp

.param inj_dc=0 inj_high=0 inj_low=0

* supplies ramp from zero, so the EN-low current is taken from a transient
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vddc vddc 0 dc {vdd} pwl(0 0 100n {vdd})
vg g 0 1.0

* EN and PARK rise at 500 ns; steps of 32 ns start at 700 ns
ven ena 0 dc {vdd} pwl(0 0 500n 0 500.1n {vdd})
xbuf_park ena 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
vstrobe stra 0 dc 0 pulse(0 {vdd} 716n 100p 100p 15.9n 32n)
xbuf_strobe stra 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* trim of cell 2, per step: 16 16 16 24 16 8 16 16 31 16 0 16 16 16
vt10 t10a 0 dc 0 pwl(0 0 956n 0 956.1n {vdd} 988n {vdd} 988.1n 0)
vt11 t11a 0 dc 0 pwl(0 0 956n 0 956.1n {vdd} 988n {vdd} 988.1n 0)
vt12 t12a 0 dc 0 pwl(0 0 956n 0 956.1n {vdd} 988n {vdd} 988.1n 0)
vt13 t13a 0 dc 0 pwl(0 0 796n 0 796.1n {vdd} 828n {vdd} 828.1n 0 860n 0 860.1n {vdd} 892n {vdd} 892.1n 0
+ 956n 0 956.1n {vdd} 988n {vdd} 988.1n 0)
vt14 t14a 0 dc {vdd} pwl(0 0 100n {vdd} 860n {vdd} 860.1n 0 892n 0 892.1n {vdd} 1020n {vdd} 1020.1n 0
+ 1052n 0 1052.1n {vdd})
xbuf_t10 t10a 0 0 vdd vdd t10 sky130_fd_sc_hd__buf_2
xbuf_t11 t11a 0 0 vdd vdd t11 sky130_fd_sc_hd__buf_2
xbuf_t12 t12a 0 0 vdd vdd t12 sky130_fd_sc_hd__buf_2
xbuf_t13 t13a 0 0 vdd vdd t13 sky130_fd_sc_hd__buf_2
xbuf_t14 t14a 0 0 vdd vdd t14 sky130_fd_sc_hd__buf_2

* array in park, cell 2 under test, the other cells at code 16 and steered to OUTN
xarr outp outn cal calref g park 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd vdd 0 0 0 0 0 vdd 0 0
+ vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 t14 t13 t12 t11 t10 vdd 0 0 0 0
+ vdd 0 0 0 0 vdd 0 ganrz_array
rop outp vdd 50
ron outn vdd 50

* Injection into CAL through a 100 kohm res_high_po from a current source. inj_dc is the current that
* balances cell 2 at code 16 against the reference (found below). At code 16 the steps add +-3.6 uA
* to it, so cell 2 looks half an LSB weaker (high) or stronger (low) than the reference; the code 0, 8,
* 24 and 31 steps carry no injection and leave CAL far off before the next half-LSB step.
iinj 0 injn dc {inj_dc} pwl(0 0 600n 0 610n {inj_high} 732n {inj_high} 732.1n {inj_low} 764n {inj_low}
+ 764.1n {inj_high} 796n {inj_high} 796.1n 0 828n 0 828.1n {inj_high} 860n {inj_high} 860.1n 0 892n 0
+ 892.1n {inj_low} 924n {inj_low} 924.1n {inj_high} 956n {inj_high} 956.1n 0 988n 0 988.1n {inj_high}
+ 1020n {inj_high} 1020.1n 0 1052n 0 1052.1n {inj_low} 1116n {inj_low} 1116.1n {inj_high})
xrinj injn cal 0 sky130_fd_pr__res_high_po W=0.35 L=100

xcomp cal calref strobe park comp vddc 0 ganrz_comparator
xload comp 0 0 vdd vdd compbuf sky130_fd_sc_hd__buf_1

* KLU solves the matrix
.option klu

.control
save v(cal) v(calref) v(comp) v(xarr.xc2.n1) i(vddc)

* park levels at code 16
op
let cal_v = v(cal)
let calref_v = v(calref)
let n1_v = v(xarr.xc2.n1)
echo "cal_v = $&cal_v"
echo "calref_v = $&calref_v"
echo "n1_v = $&n1_v"

* balance point, the injection that brings CAL to CALREF so that both pfets carry the same current
let offset = v(cal) - v(calref)
set offset0 = "$&offset"
alterparam inj_dc = 4u
reset
op
let offset = v(cal) - v(calref)
let balance = 4e-6*$offset0/($offset0 - offset)
let balance_ua = balance*1e6
echo "balance_ua = $&balance_ua"
let high = balance + 3.6e-6
let low = balance - 3.6e-6
alterparam inj_high = $&high
alterparam inj_low = $&low
reset

* G is DC here, so a 100 ps cap in place of the 20 ps default only skips idle steps
tran 20p 1150n 0 100p

meas tran idle_a avg i(vddc) from=350n to=450n
meas tran active_a avg i(vddc) from=700n to=1148n
let idle_ua = -idle_a*1e6
let active_ua = -active_a*1e6
echo "idle_ua = $&idle_ua"
echo "active_ua = $&active_ua"

* park entry time, from EN to CALREF within 2 mV of its level before the first step
meas tran calref_park find v(calref) at=699n
let ready_level = calref_park - 2e-3
meas tran park_ready when v(calref)=$&ready_level cross=last from=500n to=699n
let park_settle_ns = (park_ready - 500e-9)*1e9
echo "park_settle_ns = $&park_settle_ns"

* COMP is read 8 ns after each STROBE rise, and CAL - CALREF just before it
let expected = vector(14)
compose expected values 1 0 1 0 1 1 0 1 0 1 1 0 0 1
let half_lsb = vector(14)
compose half_lsb values 1 1 1 0 1 0 1 1 0 1 0 1 1 1
let difference = 1000*(v(cal) - v(calref))
let decisions_ok = 0
let smallest_mv = 1000
let k = 0
while k lt 14
  let strobe_time = 700n + k*32n + 15.9n
  let read_time = strobe_time + 8.1n
  meas tran comp_level find v(comp) at=$&read_time
  meas tran comp_input find difference at=$&strobe_time
  if (comp_level gt 0.9) eq expected[k]
    let decisions_ok = decisions_ok + 1
  end
  if half_lsb[k] and abs(comp_input) lt smallest_mv
    let smallest_mv = abs(comp_input)
  end
  let k = k + 1
end
echo "decisions_ok = $&decisions_ok"
echo "decisions_made = 14"
let decision_errors = 14 - decisions_ok
echo "decision_errors = $&decision_errors"
echo "input_min_mv = $&smallest_mv"
.endc
