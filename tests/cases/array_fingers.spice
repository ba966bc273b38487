* Ganrz merge test: a made-up extraction of two cells' fingers, with a dummy and a gate network after it
.subckt ganrz_array OUTP G VSS
X0 OUTP SW xc0_n1 VSS sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X1 xc0_n1 SW OUTP VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.725 ps=5.29 w=5 l=0.15
X2 xc0_n1 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=1
X3 VSS G xc0_n1 VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=1
X4 xc1_n1 G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=1
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=1 l=0.15
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=0.15
Cw0 OUTP G 2.5e-16
.ends
.subckt ganrz_gatenet LO G VSS
X0 G LO VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 G LO VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
.ends
