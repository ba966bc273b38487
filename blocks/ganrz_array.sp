* Ganrz unit array: eight cells and the reference in one row, with end dummies
.subckt ganrz_array OUTP OUTN CAL CALREF G PARK SWP7 SWP6 SWP5 SWP4 SWP3 SWP2 SWP1 SWP0 SWN7 SWN6
+ SWN5 SWN4 SWN3 SWN2 SWN1 SWN0 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 TRIM39 TRIM38 TRIM37 TRIM36
+ TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22
+ TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* cells in row order C0 C1 C2 C3 REF C4 C5 C6 C7
XC0 OUTP OUTN CAL G SWP0 SWN0 SEL0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS ganrz_cell
XC1 OUTP OUTN CAL G SWP1 SWN1 SEL1 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 VSS ganrz_cell
XC2 OUTP OUTN CAL G SWP2 SWN2 SEL2 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 VSS ganrz_cell
XC3 OUTP OUTN CAL G SWP3 SWN3 SEL3 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 VSS ganrz_cell
XREF OUTP OUTN CALREF G VSS VSS PARK VDD VSS VSS VSS VSS VSS ganrz_cell
XC4 OUTP OUTN CAL G SWP4 SWN4 SEL4 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 VSS ganrz_cell
XC5 OUTP OUTN CAL G SWP5 SWN5 SEL5 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 VSS ganrz_cell
XC6 OUTP OUTN CAL G SWP6 SWN6 SEL6 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 VSS ganrz_cell
XC7 OUTP OUTN CAL G SWP7 SWN7 SEL7 TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 VSS ganrz_cell

* end dummies, every terminal on VSS
XD0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS ganrz_cell
XD10 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS ganrz_cell
.ends ganrz_array
