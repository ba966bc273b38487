* Ganrz unit cell: gated nfet source, switch pair, calibration switch, 5-bit trim
.subckt ganrz_cell OUTP OUTN CAL G SWP SWN SEL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS
* diffusion areas and perimeters as Magic extracts the drawn fingers, summed over each device

* source
* W/L = 100 gives about 1.7 mA at 0.4 V crest overdrive, and sigma(VT) of 0.75 mV
XM1 N1 G VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=10 AD=7.25 AS=8.7 PD=52.9 PS=63.48

* switch pair and calibration switch
* 20 um keeps N1 near 0.58 V at 1.7 mA at ss, 1.7 V, -40 C, with C(N1) small; the same size on M4 puts N1 at the
* same level in park as in transmit
* As drawn, each switch's drain takes the three outer contacts and N1 the two inner ones, to keep C(N1) small.
XM2 OUTP SWP N1 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 AD=4.75 AS=3.3 PD=31.9 PS=21.32
XM3 OUTN SWN N1 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 AD=4.75 AS=3.3 PD=31.9 PS=21.32
XM4 CAL SEL N1 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 AD=4.75 AS=3.3 PD=31.9 PS=21.32

* trim devices, binary in units of 0.42 x 1 um
* one unit is one LSB of about 0.42 % against W/L = 100, and 1 um keeps it fast enough for the 500 MHz gate
* Each bit is one device of unit fingers, not copies with m, which would share one mismatch draw.
XT4 N1 G S4 VSS sky130_fd_pr__nfet_01v8 W=6.72 L=1 nf=16 AD=0.974 AS=1.096 PD=11.36 PS=12.78
XT3 N1 G S3 VSS sky130_fd_pr__nfet_01v8 W=3.36 L=1 nf=8 AD=0.487 AS=0.609 PD=5.68 PS=7.10
XT2 N1 G S2 VSS sky130_fd_pr__nfet_01v8 W=1.68 L=1 nf=4 AD=0.244 AS=0.365 PD=2.84 PS=4.26
XT1 N1 G S1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=1 nf=2 AD=0.122 AS=0.244 PD=1.42 PS=2.84
XT0 N1 G S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42

* trim switches at the trim sources
* 1 um per unit keeps the switch drop near 3 mV at the crest, so it scales with the bit
* As drawn, the trim source takes the outer contacts of each multi-finger switch.
XS4 S4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 AD=3.22 AS=2.64 PD=23.22 PS=18.64
XS3 S3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 AD=1.9 AS=1.32 PD=13.9 PS=9.32
XS2 S2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 AD=1.24 AS=0.66 PD=9.24 PS=4.66
XS1 S1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XS0 S0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

.ends ganrz_cell
