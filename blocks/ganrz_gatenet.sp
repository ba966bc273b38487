* Ganrz gate network: LO termination and coupling, gate bias, crest park
.subckt ganrz_gatenet LO G SHUNT BYPASS HRST SAMPLE HOLD VDD VSS

* LO termination to VTERM, about VDD/2
* The divider draws 9 uA; 73 pF holds VTERM within 45 mV against the 9 mA termination current.
XRT LO VTERM sky130_fd_pr__res_generic_po W=20 L=20.7
XRT1 VDD VTERM VSS sky130_fd_pr__res_high_po W=0.35 L=100
XRT2 VTERM VSS VSS sky130_fd_pr__res_high_po W=0.35 L=100
XCT VTERM VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=40

* start-up boost, on with HRST (reset held and the restore steps)
* Alone, VTERM charges in 3.6 us and VR at about 1 mV/ns, far slower than the restore. With HRST a
* 0.5 kohm divider pulls VTERM (and the board's DC block through the termination) to VDD/2, and a
* replica ten times as wide, fed ten times the current, pulls VR to the replica's own level at the
* same current density, so nothing moves when HRST falls.
XMHP HRSTB HRST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMHN HRSTB HRST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMTU TU HRSTB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=2 AD=2.9 AS=5.8 PD=20.58 PS=41.16
XRTU TU VTERM VSS sky130_fd_pr__res_high_po W=1 L=2.1
XRTD VTERM TD VSS sky130_fd_pr__res_high_po W=1 L=2.1
XMTD TD HRST VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 AD=1.45 AS=2.9 PD=11.58 PS=23.16
* switch drops of a few mV keep the boost's current density within 2 % of the replica's
XMBU BU HRSTB VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=4 AD=5.8 AS=8.7 PD=43.16 PS=64.74
XRBU BU VR VSS sky130_fd_pr__res_high_po W=3.5 L=28
XMBD VR VR BS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=16 m=10 AD=11.6 AS=13.05 PD=84.64 PS=95.22
XMBE BS HRST VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 AD=14.5 AS=17.4 PD=105.8 PS=127.0

* series switch from the pad to the coupling capacitor, open while SHUNT is high
* A shunt at the pad cannot short a running 50 ohm source at 500 MHz (100 mV to 190 mV was left on G),
* so the pad is disconnected instead. The switch costs about 5 % of the LO at G.
* The nfet is low-VT: with a standard one, neither device conducted near VTERM at ss, 1.7 V and
* -40 C, which cost 10 % of the LO and bent its crest.
XMSN LO SHB LOC VSS sky130_fd_pr__nfet_01v8_lvt W=250 L=0.15 nf=25 AD=36.25 AS=39.15 PD=264.5 PS=285.66
XMSP LO SHS LOC VDD sky130_fd_pr__pfet_01v8 W=500 L=0.15 nf=50 AD=72.5 AS=75.4 PD=514.5 PS=535.08

* switch gate drivers
* The LO couples into the switch gates through the channel; 5.5 pF on each gate holds it off.
XMD1P SHB SHUNT VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMD1N SHB SHUNT VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMD2P SHS SHB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMD2N SHS SHB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XCD1 SHB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=3
XCD2 SHS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=3

* coupling capacitor, about 6 times the gate line
XCC LOC G sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=8

* coupling node restore, on with BYPASS
* In park LOC floats and follows G, so moving G to the crest takes no charge from VTERM.
* With BYPASS, LOC returns to VQ, a copy of VTERM filtered against the termination ripple (9 MHz).
XMSQ LOC BYPASS VQ VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 AD=5.8 AS=8.7 PD=43.16 PS=64.74
XRQ VTERM VQ VSS sky130_fd_pr__res_high_po W=1 L=2
XCQ VQ VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=10

* gate bias replica, 16 cell fingers at 2.6 uA each
* 41 uA puts VR between 35 mV below and 11 mV above the cell threshold over the corners,
* at about 1 kohm.
XRR VDD VR VSS sky130_fd_pr__res_high_po W=0.35 L=28
XMR VR VR VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=16 AD=11.6 AS=13.05 PD=84.64 PS=95.22
XCR VR VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=5

* gate bias resistor, opened in HOLD
* 4.9 kohm with C_C and the gate line puts the corner near 1.8 MHz. The switch sits at VR
* and is wide, because a switch drop that follows G rectifies the LO and lifts V_DC.
XMRB VR HOLDB GB VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 AD=2.9 AS=5.8 PD=20.58 PS=41.16
XRB GB G VSS sky130_fd_pr__res_high_po W=1 L=14
XMBY G BYPASS VR VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58

XMIP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMIN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* park bias, 10 uA at tt, on in SAMPLE or HOLD
XRBI VDD NR VSS sky130_fd_pr__res_high_po W=0.35 L=105
XMES NR SAMPLE NB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMEH NR HOLD NB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 AD=1.45 AS=1.45 PD=10.58 PS=10.58

* crest follower, one device for both the detector and the HOLD replica
* Wide enough to stay near weak inversion, where the crest offset tracks best over the corners.
XMF VDD G SF VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 AD=11.6 AS=14.5 PD=84.64 PS=105.8

* bleed in SAMPLE, 8 uA, and crest current in HOLD, 100 uA
* The ratio of 12.4 was tuned at tt and centres the park error between ss and ff.
XMBS SF SAMPLE BL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMBL BL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4.2 L=1 AD=1.218 AS=1.218 PD=8.98 PS=8.98
XMCS SF HOLD CR VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMCR CR NB VSS VSS sky130_fd_pr__nfet_01v8 W=52 L=1 nf=4 AD=7.54 AS=11.31 PD=54.32 PS=81.48

* crest store on SF, averaged into the hold capacitor
* 0.66 pF on SF lets the bleed settle the detector within the sample steps at ss. The 4 ns RC into HV
* averages the bleed sawtooth and the LO feedthrough, so the held level does not depend on the
* LO phase at which SAMPLE falls.
XCS SF VSS sky130_fd_pr__cap_mim_m3_1 W=18 L=18
XRS SF SR VSS sky130_fd_pr__res_high_po W=0.35 L=4
XMSW SR SAMPLE HV VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XCH HV VSS sky130_fd_pr__cap_mim_m3_1 W=18 L=18

* sampler clear
XMRH HV HRST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMRS SF HRST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* OTA bias, 40 uA tail
* The OTA already runs in SAMPLE, so its input pair does not kick HV when HOLD rises.
* The pfets are short because a 1 um pfet needs about 1.35 V of VSG at ss.
XMPL PB NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=0.25 nf=2 AD=2.61 AS=5.22 PD=19.58 PS=39.16

* follower to OTA input through a small poly resistor, the one series element of the HOLD loop,
* so that the park loop bench can open the loop there
XRA SF SFA sky130_fd_pr__res_generic_po W=2 L=1

* OTA input pair and mirrors, output current twice the input pair current
* The pair is wide for gm near weak inversion; the pfet mirror is 0.7 um long, because its drain
* voltage differs from its diode's and the shorter one gave a corner-dependent offset.
XMA DA SFA TAIL TAIL sky130_fd_pr__pfet_01v8 W=60 L=0.25 nf=6 AD=8.7 AS=11.6 PD=62.58 PS=83.44
XMB DB HV TAIL TAIL sky130_fd_pr__pfet_01v8 W=60 L=0.25 nf=6 AD=8.7 AS=11.6 PD=62.58 PS=83.44
XMDA DA DA VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58
XMDB DB DB VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58
XMX PX DA VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58
XMPX PX PX VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.7 nf=2 AD=2.32 AS=4.64 PD=16.58 PS=33.16

* OTA output onto G, gates released in HOLD
* At four times the pair current the HOLD loop crossed at 26 to 55 MHz with 54 to 59 degrees, against
* the mirror poles at PX and DB. Twice the current halves the crossover and lightens PX.
XMGP PX HOLD PG VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMGPU PG HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMGN DB HOLD NG VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMGND NG HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMPO G PG VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.7 nf=4 AD=4.64 AS=6.96 PD=33.16 PS=49.74
XMNO G NG VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 AD=1.74 AS=3.48 PD=12.58 PS=25.16
.ends ganrz_gatenet
