# Design notes

Notes on what failed while the circuit was being built, why, and what was changed. Figures are from
the bench and corner named, on the schematic unless a note says that the array was extracted.

## Calibration logic in ngspice

**Outputs wider than 32 bits hang the co-simulation.** The first cosimulated wrapper had one 56-bit
output vector, and ngspice hung at time zero. Ports of up to 32 bits ran. The Icarus shim of
d_cosim keeps one 32-bit value pair for each port, so a wider port is read past its end. The wrapper
`rtl/ganrz_cal_cosim.sv` now has one 3-bit input vector and three output vectors of 16, 20 and 20
bits in declaration order, which the shim concatenates in the same order as the instance's node
list.

**A deck with `.tran` and a `run` command simulates twice**, and the second run of the Icarus
program fails with "This VVP simulation has already run". Every deck with the sequencer now runs one
`tran` from its control section and ends with `quit`.

**`config` words.** `cell` is a reserved word in Verilog, so the sequencer's index is `cell_index`.

**ngspice lowers trtol to 1 when XSPICE devices are present.** With the logic alone, a 3 us run
took 73,000 time points. A time step capped at the bench's `tstep` dominates as well: with `tstep`
of 20 ps the step count is about `tstop/tstep` whatever the circuit does.

## Benches

**An LO source that starts at its crest charges the board's DC block.** ngspice takes the operating
point with the source at its value at t = 0, so a cosine source charged the 1 nF block to 1 V, the
pad's mean fell by about 0.5 V over the next 100 ns and G went below ground. The LO source now
starts from zero, `sin(0 {lo_emf} 500meg 0.5n 0 0)`, with its troughs at even nanoseconds.

**Charge windows and the balun.** With the balun as load, the output swings at 437.5 MHz and its
displacement current through the output capacitance adds tens of femtocoulombs to a two-nanosecond
window, against about 1000 fC of cell charge. The trim and edge benches hold the outputs at VDD
through ammeters.

**Switching charge in the trim transient.** Measuring each cell for a single period put the gate
feedthrough of its own switching into its window, and the first and last cells of the sequence came
out 1 % apart. Each cell now stays on OUTP for three periods and the middle one is measured.

**G's DC level drifts after the LO starts.** The gate capacitance is nonlinear, so the mean of G
settles about 10 mV above the replica level with the R_B C_C time constant (about 100 ns). Cells
measured one after another in a 100 ns transient therefore drifted apart by about 0.4 %. Every cell
is now measured between two slots of cell 0 and taken as a ratio to their mean.

**`>` in ngspice's `let` is an output redirect.** `let keep = v(cal) > v(calref)` wrote a file named
`v(calref)`. Comparisons use `gt`.

## Cell and switch drivers

**The data edge moved the output charge by 0.8 % at the LO trough.** With the first drivers and the
switches crossing at G's trough, moving the clock by 150 ps changed one cell's charge per period by
0.86 % at tt (edge bench), against 0.2 %. Two causes were found.

- The first drivers held a switch gate only through a weak keeper while the clock was low, and clock
  feedthrough lifted a held gate by up to 0.13 V at each clock edge. Both clock edges land at LO
  troughs, where N1 follows the on switch's gate, so the bump moved the charge that N1 draws from the
  output. The drivers were rebuilt with a clocked slave followed by two static stages a side, and a
  held gate now moves by under 2 mV (drivers bench, bump_mv). The park state is set in those static
  stages, so it no longer needs the clock.
- After each pulse, N1 keeps recharging through the on switch at 10 to 30 uA well past G's trough,
  and whichever output supplies that current depends on when the switches cross. A sweep of the
  crossing against G's trough (edge bench, tt) gave 0.425 % at 0 ps, 0.192 % at +150 ps, 0.065 % at
  +300 ps and 0.004 % at +450 ps, flat beyond. The zero point of the cell's output current therefore
  lies about 0.45 ns after G's trough, and the clock phase is set once, at tt, to cross there
  (`clock_delay` in the benches' stimulus). The edge row is met at every corner with that phase.

Halving M2, M3 and M4 to 20 um lowered C(N1) and the edge figure only from 0.86 % to 0.79 %, so the
recharge, not the capacitance alone, set it. The smaller switches were kept: N1 stays near 0.58 V at
1.7 mA at ss, 1.7 V, -40 C, above the 0.4 V that M1 needs.

**First driver cuts.** A transmission-gate flip-flop with NOR outputs took 255 ps from the clock pin
(324 ps at ss). A slave clocked on its pull-downs only left the falling gate 140 ps behind. A slave
driving the switch gates directly still moved held gates by 14 mV through the output device. The
present slice has a master latch, a slave clocked on both sides and two static stages a side, 36
transistors, 157 ps from the pin at tt (199 ps ss, 132 ps ff).

**The drivers dominate the whole-circuit run time.** In a 300 ns slice of the system bench on one
thread, the drivers took two thirds of the time (142 s with them, 44 s with their outputs replaced by
resistors). Their clock is now gated off by PARK, which is the real state of the calibration anyway.

## Comparator

**The first mirror sat in triode.** W = 200 um, L = 0.35 um pfets with a 275 uA follower left
0.27 V across the pfets, 11 dB of loop gain and 1.7 kohm at CAL. A follower near 90 uA and L = 0.75 um
pfets fixed it.

**No phase margin at first.** Uncompensated, the level-shift loop crossed over at 1.4 to 1.6 GHz with
33 to 42 degrees, against the follower's pole on the 3 pF pfet gate node. 1.25 pF across the
follower and 1.8 pF on CALREF give 71 to 74 degrees at about 180 MHz (mirror bench).

**The latch decided wrongly at 21 mV.** The SR latch's input capacitance depends on its state, which
gave over 20 mV of hysteresis, and kickback added 8.5 mV because CAL is much lighter than CALREF.
Two inverters a side and a 1 um input pair bring the kickback under 2 mV.

## Gate network

**A shunt at the pad cannot short a running 50 ohm source.** With a 1000 um nfet to VTERM and 100 pF
of decoupling, 100 to 190 mV of LO stayed on G in park. The park now opens a series switch between
the pad and C_C instead, and LOC floats with G, so that moving G to the crest takes no charge from
VTERM. The ripple on G in park is under 0.2 mV. The switch costs about 5 % of the LO at G, and the
pad stays terminated, so it still never goes below ground (gatenet bench, pad_min_v).

**VQ disturbance.** With LOC tied to a copy of VTERM in park, moving G pushed 6 pC into VTERM, which
then settled slowly and stepped G by 40 mV at DONE. LOC is tied to that copy only with BYPASS.

**The OTA's start kicked the held level by 32 mV**, through its input pair. It now runs during the
crest sample too, and only its output is switched by HOLD.

**A 1 um pfet switch on a node at 0.5 to 0.8 V never turned on at ss** (it needs 1.35 V of V_SG). The
OTA output uses an nfet switch and short pfets.

**The park error spread 5.2 % over corners** while the held level followed the LO phase at which
SAMPLE fell. A wide follower near weak inversion, the crest stored on SF and averaged into the hold
capacitor through a 4 ns RC, and a crest-to-bleed current ratio of 12.4 brought it to -1.6 % to
+1.4 % (gatenet bench).

**G sat 3 mV above VR in transmit**, because a narrow R_B switch with the LO across it rectified.
The switch sits at VR and is 20 um wide.

**VTERM and VR started far too slowly.** VTERM charged through 50 kohm into 73 pF (3.6 us) and VR at
about 1 mV/ns, so after a short reset the pad sat below ground and the crest was sampled on a moving
G. During HRST (reset and the restore steps) a 0.5 kohm divider now pulls VTERM and the board's DC
block to VDD/2, and a replica ten times as wide with ten times the current pulls VR to the replica's
own level at the same current density, so nothing steps when HRST falls. The board's DC block in
the benches is 100 pF.

## Park hold loop

In HOLD the gate network's OTA drives G, and the crest follower XMF returns G to the OTA's input as
SF. The loop had no series element between its two nodes, so a small poly resistor (XRA, about
24 ohm) now sits between SF and XMA's gate, and the parkloop bench opens the loop across it by double
injection, as the mirror bench does. G carries the parked array (cell 2 under test) and the
comparator, the pad switch and R_B are open, and HV is given its DC level through 1 Gohm.

**The loop had 54 to 59 degrees at first** (parkloop bench, schematic array: 55.5 at tt, 59.0 at ss,
53.8 at ff). The OTA output at four times the pair current put the crossover at 26 to 55 MHz, near
the mirror pole at PX. The output devices now carry twice the pair current (XMPO 32/0.7, XMNO 12/1),
which halves the crossover and lightens PX. The DC gain stays, because the output resistance
doubles. The twice-current output still slews G to the crest in about 20 ns of the 256 ns park.
parkloop bench, extracted array (the CI run of 2026-12-20 gave the same margins):

| Corner | Phase margin | Unity gain | DC loop gain |
| --- | --- | --- | --- |
| tt | 76.8 deg | 23.1 MHz | 39.9 dB |
| ss | 79.4 deg | 13.1 MHz | 39.7 dB |
| ff | 75.6 deg | 28.5 MHz | 39.4 dB |

The park rows after the change (CI run of 2026-12-20, extracted array): park_error_pct
0.17 / 0.42 / 1.83 %, unpark_error_mv 0.056 / 0.416 / 0.058 mV and restart_park_error_pct
-0.24 / 0.55 / 1.71 % at tt / ss / ff.

**Start-up.** No block is self-biased. Every bias current starts from a resistor to VDD into a
diode-connected device, which has no zero-current state: VR (XRR into XMR), the park bias NB (XRBI
into
XMNB) with the OTA's bias mirrored from it, VTERM (a divider) and the comparator's NB (XRB into XMBD).
The comparator's mirror loop and the HOLD loop each have one operating point, and the cross-coupled
pairs in the drivers and the comparator are data latches that are written every cycle. The supply
ramp of the system bench is the start-up of the whole circuit, and the gatenet, restart, comparator
and drivers benches ramp the supply from 0 V too.

## Whole circuit (system bench)

**The latch was mis-resolved at ngspice's coarse steps.** ngspice lowers trtol to 1 when XSPICE
devices are present, so the first system bench set `.option xtrtol=7` to give the analog devices
their usual truncation tolerance back. At that setting two of the FSM's eight codes came out 2 LSB
from those of the DC search at tt; the looser error control lets the StrongARM latch's
regeneration be integrated too coarsely to resolve its decisions. Runs at tt, one thread each, with
other runs on the machine (signoff sim, system
bench):

| Options | Largest code difference at tt | Run time at tt |
| --- | --- | --- |
| xtrtol=7 (an earlier run) | 2 LSB | about 26 min |
| xtrtol=3, klu | 1 LSB | 540 s |
| xtrtol=7, klu, chgtol=1e-16 | 1 LSB | 837 s |
| xtrtol=7, klu, chgtol=1e-16, tstep 250 ps | 1 LSB | 692 s |

xtrtol=3 was then run at ss and ff: ss agreed exactly, but at ff six codes came out 2 LSB low and
two 1 to 2 LSB high. CAL and CALREF saved at every strobe showed the cause: twelve of the forty
decisions went the wrong way, at 3 to 33 mV between CAL and CALREF. The same run at trtol 1
(ngspice's own setting with XSPICE) got wrong only the two decisions within 1 mV (0.35 and 0.65 mV)
and found all eight codes within 1 LSB of the DC search. A scratch deck of the comparator alone
(20 ps steps, no XSPICE, not kept) resolved 2 mV both ways at ff after either previous level. The
system bench now keeps trtol at 1 and solves with KLU.

**Codes found by the FSM against the DC search.** The system bench puts offset devices of 0, 3, 9,
1, 12, 5, 7 and 2 trim units beside cells 0 to 7 and 6 beside the reference, runs the DC search of
the trim bench on the same circuit, then calibrates with the FSM on transistors. Schematic, signoff
sim of the system bench at each corner, trtol 1 and KLU:

| Cell | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| FSM, tt | 20 | 17 | 12 | 20 | 9 | 16 | 13 | 18 |
| DC search, tt | 20 | 17 | 12 | 21 | 9 | 16 | 13 | 18 |
| FSM, ss | 19 | 17 | 12 | 20 | 9 | 16 | 13 | 17 |
| DC search, ss | 19 | 17 | 12 | 21 | 9 | 16 | 13 | 17 |
| FSM, ff | 20 | 18 | 12 | 20 | 9 | 16 | 13 | 18 |
| DC search, ff | 20 | 18 | 12 | 21 | 9 | 16 | 14 | 18 |

Cell 3 lands one code low at every corner. Its last trial sits 1.8 mV (tt), 1.3 mV (ss) and 1.1 mV
(ff) above CALREF in the DC search, inside the latch's residual offset and kickback (under 2 mV), so
either code is a right answer for that cell. At ff, cell 6's second-last trial sits 2.0 mV above
CALREF, and the FSM took the other branch. An LSB moves CAL by about 18 mV (ff) to 54 mV (ss), by
the mirror's output resistance, so only a trial this close to a boundary can go either way.

**Reset in the middle of the search.** `system.py --restart` (bench `system_restart`) releases
RST_N at 200 ns as before, pulls it low again at 1.6 us, while cell 3 is searched and G sits
380 mV above its replica level in park, and releases it at 1.7 us. Extracted array with merged
fingers, signoff sim at tt, alone on the machine: the second calibration found the same eight codes
as the DC search (22 19 12 21 9 17 14 20), took 2.69741 us from the second release, and left G
0.015 mV from VR at DONE, with the image at -12.622 dBm. The run took 24 min 14 s, so it runs at tt
only (rows restart_codes and restart_cal_time). The restart bench covers the gate network's restart
at every corner.

## Unit array layout

The array is drawn by `layout/ganrz_array.tcl`, a Magic script that places the kit's nfet_01v8
generators and paints the wiring of one row: dummy, C0 to C3, REF, C4 to C7, dummy, at a pitch of
31.8 um and in one orientation (349.8 um x 35.6 um). One procedure draws a position and is called
eleven times, and the reference and the dummies differ from a cell only in the wires that tie their
terminals. Each position has two device rows with the N1 bar between them. The lower row holds M1
(ten 5 um fingers) and trim bit 4 (sixteen 0.42 um x 1 um units) under one gate bar, with its switch
below. The upper row holds M2, M3 and M4 (four 5 um fingers each) and trim bits 3 to 0 (8, 4, 2 and
1 units) under a second gate bar, with their switches above.

| Net | Layer | Width |
| --- | --- | --- |
| VSS strap (the VSS port) | met5, with met4 in parallel | 31.6 um and 14.5 um, full length |
| CAL | met4 | 4.0 um |
| OUTP, OUTN | met3, side by side | 3.0 um each |
| G tree | met4 tracks, met3 drops | 0.4 um |
| N1 bar | met2 | 0.4 um |

G enters at the reference and runs 2.5 pitches to the middle of each half, one pitch to each pair
and half a pitch to each cell. The reference's own branch folds into six runs of 2/3 pitch, so every
path is 127.2 um along the row plus the same rises and drop.

**Rail and CAL drops, by hand.** The extraction carries no resistance, so these are computed from
the kit's sheet resistances (met4 0.047 ohm/sq, met5 0.029 ohm/sq, typical; 0.056 and 0.036 ohm/sq
at the high corner). One pitch of strap is 0.029 x 31.8/31.6 ohm of met5 in parallel with
0.047 x 31.8/14.5 ohm of met4, 0.0227 ohm. The port sits at the reference, and each active position
feeds the strap one pitch from the next, so the end cell sits (4 + 3 + 2 + 1) x 0.0227 ohm x I
above the middle cell.

| Case | Current a position | End against middle, typical | High corner | Limit |
| --- | --- | --- | --- | --- |
| Park, 15.3 mA | 1.7 mA | 0.387 mV | 0.476 mV | 0.5 mV |
| Transmit, 13.6 mA | 1.7 mA (eight cells, reference idle) | 0.387 mV | 0.476 mV | 0.5 mV |

The reference's current enters the strap at the port and crosses no segment, so the profile is the
same in park and in transmit. In park every other cell runs into OUTN at the crest, so the search
trims each cell at the rail offset it has in transmit, and the trim removes the gradient. What is
left is the difference between a source offset and a threshold error in how crest current maps to
charge. A source offset of 0.39 mV acts on the crest like 0.39 mV of V_T, and the trimmed residual
is about 0.25 times the untrimmed crest error (trim bench split below), so the end cell keeps about
0.25 x 2 x 0.39/400 = 0.05 % of charge. No matching gain is credited to the extraction for the rail:
the extracted runs have no rail at all, and the schematic runs before them had 0.1 ohm a pitch.

CAL carries the cell under test's 1.8 mA in park. One pitch of 4 um met4 is 0.374 ohm, so C3 and C4
see 0.67 mV and C0 and C7 2.69 mV between their M4 and the port. The worst difference between cells
is 2.0 mV (2.4 mV at the high corner), under the 5 mV budget. M4 is in saturation, so N1 moves far
less than CAL.

**Capacitance from the extraction.** The extracted wiring adds 29.4 fF to each cell's N1 and 272 fF
to G (signoff extract). The totals below come from an AC run at 437.5 MHz on the extracted array,
biased as in the zout bench, from a scratch bench that is not kept in the project:

| Corner | C(N1), every cell | C(G) at the crest |
| --- | --- | --- |
| tt | 109.5 fF | 2.52 pF |
| ss, -40 C | 129.3 fF | 2.72 pF |
| ss, 85 C | 127.3 fF | 2.58 pF |
| ff | 98.5 fF | 2.47 pF |

Both are inside their budgets (130 fF and 3 pF), C(N1) only just at ss. The LO amplitude at G at ff
with the extracted array is 0.374 V (gatenet bench, CI run of 2026-12-20), against 0.377 V on the
schematic and the 0.36 V row.

The extraction has 759 transistors, one a finger, against 154 instances in the schematic. Netgen
merges the fingers for LVS. The schematic's diffusion areas and perimeters are those that Magic
extracts from the drawn fingers, summed over each device. Each switch has its drain on the three
outer contacts and N1 on the two inner ones, which keeps C(N1) small.

zout at ss and 85 C is 109.8 kohm on the extraction (array configuration) and 71.5 kohm on the
schematic (signoff sim zout with --schematic, 2026-12-21). The difference is the drain-to-source coupling of the
cell's own switch. The extraction has 3.56 fF from OUTP to N1 in every cell. 3.07 fF of it lies
between the contact stripes of the kit's nfet generator and the rest in the met2 above them, and
BSIM has no such capacitance. When the cell is on, the current through this coupling enters N1 and
returns to OUTP through M2, so OUTP hardly sees it. When the cell is off, M3 carries it to OUTN and
OUTP sees all of it. The coupling therefore cancels most of the capacitive part of Y_on − Y_off, and
what remains is the resistive part, which is about the same on both netlists. Moving the coupling
from one netlist to the other moves the figure with it:

| Netlist (ss, 85 C) | C(N1) | C(OUTP) | Re(Y_on − Y_off) | Im(Y_on − Y_off)/ω | zout | zout_terminal |
| --- | --- | --- | --- | --- | --- | --- |
| Schematic | 99.5 fF | 112.6 fF | 8.39 uS | 4.07 fF | 71.5 kohm | 3.23 kohm |
| Schematic with 3.56 fF from OUTP to N1 | 103.1 fF | 141.1 fF | 8.07 uS | 0.59 fF | 121.5 kohm | 2.58 kohm |
| Extraction | 127.3 fF | 274.3 fF | 8.12 uS | 1.50 fF | 109.8 kohm | 1.33 kohm |
| Extraction without the OUTP-to-N1 coupling | 123.8 fF | 245.8 fF | 8.51 uS | 4.97 fF | 62.1 kohm | 1.48 kohm |

The figures come from AC runs at 437.5 MHz made from the zout bench's own decks, with C3 switched
onto OUTP. C(N1) is taken with an AC current into N1, and C(OUTP) with the cell on. M2's g_m·r_o is
the same on both netlists (20.9, or 23.3 with g_mb), and ngspice reads the drawn areas and
perimeters for every finger of the extraction. The extraction's extra 162 fF on OUTP is the bus (78
fF to VSS, 46 fF to OUTN and 32 fF to the nine N1 nodes). It is present whether the cell is on or
off, so it lowers only zout_terminal. The extra 28 fF on N1 is the extracted N1 wiring. The zout row
trusts the extraction, because it holds the devices as drawn, the wiring and the coupling, which is
in the silicon. The margin does not rest on the cancellation, though: without the coupling the
extraction still gives 62.1 kohm against the 10 kohm row. Before the schematic took the drawn areas,
it had the switches' drains on the inner contacts and 1 um of extra perimeter a stripe, and read
68.8 kohm.

**Layout failures met.**
- A single short trim switch finger's gate contact was under met1's minimum area, and its vias were
  placed at the multi-finger contact pitch. The bar now runs over the source contact, and the via
  pitch follows the finger count.
- The dummies' gate stub was under met3's minimum area without its drop, so it was lengthened.
- The first draft had 139 fF on N1 at ss and 85 C, because N1's met2 ran beside the VSS and output
  stripes along whole fingers. N1 now uses the inner contacts of M1 and the trim devices, its vias
  sit only at the finger end nearest the bar, and the bar is 0.4 um wide (127 fF).
- The first G tree had 315 fF of wiring, 40 fF of it from the met5 strap over the met4 tracks. The
  strap now starts above the tree and extends beyond the buses instead (272 fF).

## Trim residual

**The trim removed only half of the spread.** In the first CI run the worst trimmed cell was 0.668 %
(ss) against 0.68 to 1.24 % untrimmed, and a 32-sample run reached 0.96 % in one sample at every
corner. The charge change from code 16 to the found code scattered by 0.31 % about the binary
weights, so the trim bits' own weights were what the search left. The bits were written as copies
with `m`, which share one mismatch draw, so bit 4 carried sixteen times one unit's error. Every bit is
now one device of unit fingers in the schematic (`nf`) and a row of separate unit fingers in the
layout.

**Where the residual comes from now.** The trim bench prints, for every cell, the crest current at
its found code and at code 16, parked on CAL (from the search's own trials) and in transmit (one DC
point a cell with G at the park level), beside its charge error. All errors are taken against the
mean of the eight cells. The trimmed charge error q splits into the search's residual p (parked
crest), the move from park to transmit x - p, and the tracking from crest to charge q - x. Schematic,
signoff sim trim at each corner, CI seeds 1 to 8 and seeds 10001 to 10016, 192 cells a corner, rms:

| Corner | Charge q | Search p | Park to transmit | Tracking | Untrimmed charge | Untrimmed crest |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.155 % | 0.109 % | 0.035 % | 0.082 % | 0.421 % | 0.321 % |
| ss | 0.157 % | 0.100 % | 0.050 % | 0.087 % | 0.455 % | 0.343 % |
| ff | 0.167 % | 0.122 % | 0.027 % | 0.083 % | 0.415 % | 0.322 % |

- The search part is the LSB step and nothing else. Within every sample the parked crest errors span
  about one LSB, and their rms is that of a uniform error over one step (0.109 % against 0.110 % at
  tt). In transmit the LSB is 0.41 to 0.43 % of the crest current, so the step leaves up to ±0.21 %.
  It is 55 to 60 % of the variance.
- The move from park to transmit follows the N1 shift between the two (correlation 1.00). The shift
  scatters 3.2 mV rms between cells, which is the threshold mismatch of M2 against M4 acting through
  M1's output conductance. It is 5 to 10 % of the variance.
- The tracking term is 0.25 times each cell's untrimmed crest error, with 0.02 % rms left. A V_T
  error moves the charge 1.3 times as much as the crest current, and the trim bits' charge weight
  sits 4 to 7 % above their crest weight, which takes part of it back. It is about 28 % of the
  variance.
- The bits' charge change now follows their crest change within 0.02 % rms (0.31 % before, with
  `m`), so the weights no longer add to the residual.

On the extraction (CI seeds at tt) the split is the same: search 0.103 %, park to transmit 0.032 %,
tracking 0.067 %. Two levers were tried on the same draws. M2 to M4 at twice the width halve the park
to transmit term and leave the worst cell where it was, while C(N1) would roughly double. A park
level 20 mV below or above the crest (about 5 % of the crest overdrive) moves the worst cell by less
than 0.02 %. Neither was kept. The lever that would move the worst cell is a finer LSB, which needs a
unit below 0.42 um x 1 um and so breaks the 1 um rule for trim devices; a model of the split gives a
median worst of 48 samples of 0.30 % at half the LSB against 0.39 % now.

**On the extracted array the worst trimmed cell stays within 0.5 %.** The CI run of 2026-12-20 gave
0.346 % (tt), 0.382 % (ss) and 0.399 % (ff) over its 8 samples a corner, against 1.178 % untrimmed.
The 48-sample run (table at the end of these notes) reached 0.469, 0.489 and 0.462 %, with every
sample within 1 % after trim and 69 to 77 % of them within 1 % untrimmed. Its tt part ran through
`make mismatch`. The ss and ff parts ran the target's own signoff sim commands by hand, four samples
at a time each, while the CI run had the machine, and `benches/mismatch.py` then read all three
folders. signoff gives sample N the same draw at every corner, so the three corners are the same 48
draws.

**The kit's mismatch term depends on each instance's total width.** A bit drawn as separate 0.42 um
fingers, as in the extraction, has about 1.7 times the threshold scatter of the schematic's `nf`
device of the same area, and at ss its units sit about 10 mV above M1's threshold (10 mV below at
ff). The extraction therefore shows slightly more bit scatter (0.019 % against 0.016 %) and an LSB a
few percent smaller at ss.

**Sample numbers do not pin the array's draw.** ngspice draws mismatch in instance order, and the
gate network comes before the array in the trim deck, so a device added to the gate network moved CI
sample 7 at tt from 0.497 % to 0.319 % with no change to the cell. Designs are compared on the
netlist saved by one run, never by sample number across edits.

## Crossed corners

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, from `corners/ganrz_crossed.toml` (`make crossed`), which has every crossing as a corner
of its own because `--at` takes no resistor or capacitor corner. A check of the mirror bench at ff,
1.7 V and 85 C gave the same figure with `--at` on the main configuration (70.1 deg). Figures from
signoff sim on that configuration with the array's schematic (before the array's extraction was
switched on) and the gate network as it now is. Misses are in bold.

| Crossing | Process | VDD | Temperature | R and C |
| --- | --- | --- | --- | --- |
| ff_1v7_hot | ff | 1.7 V | 85 C | low |
| ff_1v9_cold | ff | 1.9 V | -40 C | low |
| ss_1v9_hot | ss | 1.9 V | 85 C | high |
| ss_1v7_hot | ss | 1.7 V | 85 C | high |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |
| ss_rc_low | ss | 1.7 V | -40 C | low |
| ff_rc_high | ff | 1.9 V | 85 C | high |

| Bench | Figure | Limit | ff_1v7_hot | ff_1v9_cold | ss_1v9_hot | ss_1v7_hot | tt_rc_high | tt_rc_low | ss_rc_low | ff_rc_high |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gatenet | pad_min_v | at least 0 V | 0.366 | 0.473 | 0.365 | 0.268 | 0.329 | 0.413 | 0.361 | 0.374 |
| gatenet | lo_amp_v | 0.36 to 0.44 V | 0.384 | 0.363 | **0.449** | **0.446** | 0.438 | 0.373 | **0.338** | **0.450** |
| gatenet | zero_ps | at least 300 ps | 403 | 398 | 412 | 408 | 410 | 400 | 378 | 416 |
| gatenet | park_error_pct | ±5 % | 0.56 | -1.84 | 1.32 | 0.81 | -0.64 | -0.24 | 1.40 | 0.57 |
| gatenet | unpark_error_mv | at most 2 mV | 0.022 | 0.072 | 0.035 | 0.071 | 0.075 | 0.074 | 0.325 | 0.110 |
| restart | restart_park_error_pct | ±5 % | 0.39 | -1.95 | 0.17 | -0.43 | -1.63 | -0.34 | 2.05 | -0.73 |
| parkloop | phase_margin_deg | at least 60 deg | 76.0 | 75.5 | 72.6 | 74.7 | 75.4 | 75.0 | 79.8 | 74.0 |
| mirror | phase_margin_deg | at least 60 deg | 70.1 | 68.1 | 72.7 | 74.9 | 74.6 | 68.7 | 69.2 | 73.6 |
| comparator | decision_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| drivers | rise_ps | at most 100 ps | 36.6 | 30.7 | 38.4 | 44.4 | 36.7 | 36.7 | 47.4 | 32.0 |
| drivers | fall_ps | at most 100 ps | 23.8 | 17.8 | 25.3 | 28.5 | 23.0 | 23.0 | 25.0 | 21.0 |
| edge | edge_error_pct | at most 0.2 % | 0.0033 | 0.0068 | 0.0022 | 0.0031 | 0.0044 | 0.0053 | 0.0216 | 0.0051 |
| zout | zout_kohm | at least 10 kohm | 30.3 | 23.9 | 81.0 | 68.8 | 47.3 | 44.2 | 37.9 | 35.4 |

**The pad switch had a dead band at ss, 1.7 V and -40 C.** With VTERM near 0.8 V neither device of the
series switch conducted around mid-swing, so at ss_rc_low the switch lost 10 % of the LO and bent its
crest, and the restart's park level read +5.13 %, outside its ±5 %. The switch's nfet is now low-VT at
the same size, which gives +2.05 % there.

**The LO amplitude at G leaves its 0.36 to 0.44 V budget at four crossings.** This is not mended and
stands on the pending list with its figures. The pad's amplitude follows the poly termination
(res_generic_po, +15 % and -13 % at its corners, higher when hot) while the source's power is fixed,
so the resistor corners alone move the amplitude at tt from 0.373 to 0.438 V. A series poly resistor
that cancels the spread would cost about a quarter of the amplitude and was not tried. What the
amplitude budget guards held at every crossing: the zero region (378 ps and up), the park level and
the edge row.

## Run time

CI runs every row at every corner and sample, one thread a run and eight runs at a time, and then
reruns the row of each planted fault. The plan sets a budget a run for each bench and 190 min of CPU
for the whole of CI with every fault. We take the time a run from its folder (from the command line's
file to the newest file it wrote) with `make runtime RUN=build/signoff/ganrz`, and the whole run's CPU
from `/usr/bin/time -v` around `.ci/run`. The machine's speed alone moves these by a sixth or more
between runs, and by a factor of two between the CI runs of 2026-12-20 and 2026-12-21.

### Where the time went

The first CI run of 2026-12-21 (commit 120783e) took 95.6 min with 600.8 min of user CPU. Time a run from
its folders, with what takes it, measured afterwards on copies of its decks with `rusage all`:

| Bench | Runs | Each, min | Budget, min | What takes the time |
| --- | --- | --- | --- | --- |
| model | 12 | 13.0 to 17.4 | 2 | search session 6.0, edge runs 3.6, settled image run 4.8, model 0.4 (mean printed part times) |
| trim | 24 | 6.2 to 7.6 | 1.5 | two 112 ns charge transients at 20 ps, 3.8; 58 reloads by `reset`, 1.5; crest transient and load, 1.0; 56 operating points, 0.3 (tt sample 1) |
| system | 3 | 29.9 to 32.8 | 12 | the 3.14 us transient, 78,155 points at trtol 1; the DC search 24 to 31 s |
| system_restart | 1 | 41.3 | 18 | the same transient over 4.64 us, 116,741 points |
| gatenet | 3 | 15.3 to 16.4 | 3.5 | 39,250 points at the 50 ps cap, 22.5 ms each, 70 % of it evaluating 793 transistors |
| restart | 3 | 15.4 to 16.3 | 3.5 | as gatenet, 40,850 points |
| drivers | 3 | 5.8 to 6.2 | 2 | 10,428 points at the 10 ps cap on the array's 759 fingers |
| edge | 3 | 5.2 to 5.5 | 2 | three 32 ns runs at the 10 ps cap and reltol 1e-4 |
| comparator | 3 | 3.2 | 2 | 1150 ns at the 100 ps cap on the parked array |
| flow | 1 | 4.3 | 2 | OpenROAD's pin access, about 75 s of CPU, once in global and once in detailed routing |
| mirror, parkloop, zout, logic | 8 | up to 0.4 | 2 | |

Almost every simulation spends three quarters of its time evaluating transistors, and the extracted
array has 759 of them, one a finger, where the schematic has 154 instances. A Newton iteration costs
about 6 ms with the array alone and 7.5 ms with the drivers beside it, so the run time follows the
iteration count. The Icarus program of the FSM and its bridges take under 0.3 % of the system bench.

### Merged fingers in the plain decks

The gatenet, restart, drivers, edge and comparator benches run without mismatch, so every finger of
a group that shares its four nets, model and size carries the same current, as in the system bench
since 2026-12-20. `benches/merged_deck.py` now runs each of these decks unchanged on signoff's
netlist after writing the extracted array's 759 fingers as 150 devices with `m` (diffusion areas and
perimeters shared out, their sums kept). The matrix falls from 4308 to 1263 equations and a time
point of the gatenet bench from 22.5 to 4.2 ms. The runner drops the decks' own block netlists,
renames probes into the array's cells as in the extraction (`xarr.xc2.n1` to `xarr.xc2_n1`), as
signoff does for a plain deck, refuses a deck that sets a corner parameter, because the corner's
header now comes first, and fails on any ngspice error or failed measure. The mismatch benches
(trim, model) never merge, because `m` gives a group one draw.

On the merged circuit KLU saved 15 % of the drivers bench, 3 % of the edge bench and 2 % of the
gatenet bench, so the drivers, edge and comparator decks take it and the gate network decks keep
SPARSE. The edge bench's step cap went from 10 to 15 ps, which moved the edge figure by 0.003 % at
most (a 20 ps cap moved it by 0.012 % at ff). A 100 ps cap in the gatenet bench moved the LO amplitude at ff by -1.84 mV, over the
1.43 mV that a tenth of its margin allows, so it stays at 50 ps.

Before is the first CI run of 2026-12-21, after is signoff sim on the same netlists and seeds
(2026-12-21, other runs on the machine):

| Row, figure | tt | ss | ff | Largest move, allowed |
| --- | --- | --- | --- | --- |
| gate_pad_min, V | 0.37773, same | 0.28849, same | 0.47046, same | 0 |
| gate_lo_amplitude, V | 0.39449, same | 0.39335, same | 0.37434, same | 0, 1.43 mV |
| gate_zero_region, ps | 402, same | 386, same | 402, same | 0 |
| park_level, % | 0.173, same | 0.419, same | 1.833, same | 0 |
| unpark_error, mV | 0.0559, same | 0.4158, same | 0.0578, same | 0 |
| restart_park_level, % | -0.236, same | 0.547, same | 1.706, same | 0 |
| driver_rise, ps | 38.1859, same | 50.0367, same | 33.5078, same | 0 |
| driver_fall, ps | 23.4881, 23.488 | 25.6451, same | 22.1186, same | 0.0001 ps, 7.4 ps |
| edge, % | 0.00679, 0.00969 | 0.03043, 0.03005 | 0.01717, 0.01476 | 0.0029 %, 0.019 % |
| comparator_decisions | 0, same | 0, same | 0, same | 0 |
| smallest latch input, mV | 15.4343, same | 13.2452, 13.2453 | 8.24222, 8.24223 | 0.0001 mV |

| Bench | Before, CI, min a run | After, min a run |
| --- | --- | --- |
| gatenet | 15.3 to 16.4 | 2.3 to 2.5 |
| restart | 15.4 to 16.3 | 2.3 to 2.4 |
| drivers | 5.8 to 6.2 | 1.8 to 1.9 |
| edge | 5.2 to 5.5 | 1.3 to 1.6 |
| comparator | 3.2 | 0.8 |

### The trim search without reloads

A trial of the DC search now sets the trim sources with `alter` (`alter vt3_2 dc = $supply`, where
the control variable `supply` holds the VDD source's value, because a `let` vector is gone after the
next analysis) and selects a cell with `alter` on VSEL and VSWNP, while `alterparam` keeps the
parameters in step so that a later `reset` still holds the codes. G's hold and PARK are set the same
way after the crest transient, and the crest operating points in transmit follow each charge run.
The trim bench now resets twice instead of 58 times. Note that a reset also clears the save list:
the first try of this search had lost v(cal) and v(calref) with the reset and made no decision,
so the search now saves every node and each charge run saves `i(vamp)` after its reset. Run with the
old 20 ps crest transient, the new search echoed every trial's N1, margin and decision and every
crest current of the CI log to the printed digit, so the mismatch draw and the operating points are
the same.

The crest and charge transients take a 50 ps cap in place of 20 ps. That moved G's crest by 0.06 mV
(tt) and 0.2 mV (ss), no code at any of the 24 samples, and single cells' charges by at most
0.01 %. Coarser steps failed: caps of 67 and 100 ps moved single cells by 0.12 and 0.17 % at tt
sample 1, and the step that the truncation error gives alone read charge_match at 1.2 to 2.8 % at
ss samples 1 to 3, against 0.3 %. The model bench takes the same search, and its trimmed charge run
keeps 20 ps, because the pulse shape is read from its points.

Before (first CI run of 2026-12-21) and after (signoff sim of the same netlists and seeds, 2026-12-21,
other runs on the machine), eight samples a corner for the trim bench and four for the model bench:

| Row | Corner | Worst, before | Worst, after | Largest move of a sample, allowed |
| --- | --- | --- | --- | --- |
| charge_match, % | tt | 0.34625 | 0.33800 | -0.0113 (sample 4), 0.068 |
| charge_match, % | ss | 0.38225 | 0.39105 | +0.0111 (sample 4), 0.065 |
| charge_match, % | ff | 0.39940 | 0.39852 | -0.0050 (sample 4), 0.073 |
| sndr, sfdr, image_match and both stretch rows | tt, ss, ff | | | 0 at all twelve samples |

Every sample found the CI run's codes, so the model bench's trimmed charge run, edge runs and image
run are the same simulations as before. Only its untrimmed charges moved (sfdr_untrimmed_db by at
most 0.14 dB). A trim run now takes 2.1 to 4.3 min and a model run 8.8 to 12.2 min of CPU, against
6.2 to 7.6 and 13.0 to 17.4 min in CI.

### The model step vectorised

The modulator's fed-back error is two samples old, so the even and the odd samples form two
separate first-order loops. The model now steps both loops of all 26 records of the tone sweep
together, looks the sample and edge charges up from tables over the nine levels, and works out the
pulse's component on the band's bins once a sweep. On the CI parameter file of tt sample 1 sndr,
sfdr, the untrimmed pair and the clip count are bit-identical, and a test compares the quantiser
with a sample-by-sample loop over records of odd length with clips. The step takes 10 to 14 s on a
loaded machine instead of 21 to 24 s.

### The system bench stays as it was

In the system transient about 690 transistors load a 3801-equation matrix for three quarters of the
time, at 4.3 Newton iterations an accepted point, with one step in five rejected. The clock sets the
step count: ngspice starts again near 1 ps after each corner of a pulse and climbs for about 400 ps,
so each clock edge costs about 25 steps, and the 100 ps cap between edges makes only a quarter of
them. Device bypass (`.option bypass=1`) skips the evaluation of transistors whose terminals have
not moved and cut the run by 19 to 31 % (tt 30.6 to 22.0 min, ss 32.8 to 26.6 min, ff 30.0
to 20.8 min, restart 41.3 to 31.7 min, signoff sim with other runs on the machine). It read the
output current about 1 % high (image +0.08 dB, power +0.08 mW at tt), inside a tenth of those
margins, but it also moved a calibration decision: cell 5, whose last trial sits at a near tie,
came out at 16 in place of 17 at tt and in the whole-circuit restart. restart_codes went from 0 to
1 LSB, its whole margin, so bypass was taken out again. Together with the data pattern held low
until shortly before DONE the codes had come out as before at every corner, but that was the luck
of a near tie and not a reason to keep it. The system bench therefore runs as in the first CI run
of 2026-12-21, and its budget and the whole-circuit restart's stay missed.

### Tried and not kept

| Trial | Bench | What it did |
| --- | --- | --- |
| 100 ps cap on the settled image run | model | image -0.14 dB (a tenth of image_match's margin at ff sample 1 is 0.036 dB) |
| truncation error alone while G settles, then the cap (`stop when`, `resume`) | model | image -0.28 dB, G 0.64 mV off VR; the edge runs no faster, since reltol 1e-4 sets their step |
| device bypass | model, trim | G's mean 1.72 mV off VR in the image run, which voids image_match; the trim bench no faster |
| device bypass | system | a run 19 to 31 % faster, but cell 5's near-tie code moved by 1 LSB at tt and in the restart (above) |
| KLU | trim | slower (99 s against 85 s) |
| trtol 3 and 1.5 | trim | single cells moved by 0.24 and 0.14 % |
| xtrtol 2 | system | 19 % fewer iterations, but at ff the FSM's codes came up to 3 LSB from the DC search |
| Gear integration | system | slower |
| data pattern held until shortly before DONE | system | 2 % fewer steps in the search, but with bypass the supply ramp took about 5000 more |
| one thread in the flow | flow | the same CPU (about 300 s), pin access 72 to 81 s each time |

### CI with the run-time changes

The second CI run of 2026-12-21, at commit eafb810 (`.ci/run` on a clean clone with an empty
HOME, eight cores, timed with `/usr/bin/time -v`), took 80.4 min (4825 s) with 383.2 min of user CPU, against 95.6 min and 600.8 min in the run before it.
The spec check took 4705 s, and both configurations ended SIGNOFF PASS. Every row's figure but
charge_match and edge was the same as in the run before to the printed digit, and those two moved as
in the tables above. Time a run from the run folders (`make runtime`):

| Bench | Runs | Each, min | Summed, min | Budget a run, min | Before, each |
| --- | --- | --- | --- | --- | --- |
| model | 12 | 11.4 to 15.4 | 151.1 | 2 | 13.0 to 17.4 |
| trim | 24 | 2.7 to 4.1 | 72.8 | 1.5 | 6.2 to 7.6 |
| system | 3 | 28.9 to 32.9 | 92.5 | 12 | 29.9 to 32.8 |
| system_restart | 1 | 42.1 | 42.1 | 18 | 41.3 |
| gatenet | 3 | 2.5 to 3.1 | 8.6 | 3.5 | 15.3 to 16.4 |
| restart | 3 | 2.8 to 3.0 | 8.8 | 3.5 | 15.4 to 16.3 |
| drivers | 3 | 2.0 to 2.1 | 6.1 | 2 | 5.8 to 6.2 |
| edge | 3 | 1.5 to 1.6 | 4.5 | 2 | 5.2 to 5.5 |
| flow | 1 | 4.2 | 4.2 | 2 | 4.3 |
| comparator | 3 | 0.7 to 0.8 | 2.1 | 2 | 3.2 |
| parkloop, mirror, zout, logic | 8 | up to 0.4 | 1.5 | 2 | up to 0.4 |
| all | 64 | | 394.3 | | 619.6 |

Under CI's load of eight runs at a time a run takes longer than alone: the model bench's parts came
to 4.1 min of search, 3.6 min of edge runs and 4.7 min of settled image run a sample, against 2.7,
2.4 and 2.9 min at tt in earlier runs with four to six other runs beside them. The whole-circuit
restart started 35 minutes into the spec check, behind the locked rows' runs, and was the only CI
run for its last 30 minutes, so it sets the wall time. The check of the model fault below ran beside
it in those minutes and nothing else shared the machine.

The model fault still runs only at a release. Its check was run once more on a patched copy during
the restart's last minutes (signoff sim of the model bench, twelve samples, six at a time). It
took 9.6 to 13.6 min a sample, 138 min of CPU in all, and was caught by sfdr only at ss sample 4 (57.80 dBc
against 58, sndr 53.76 dB there). In CI it would add those 138 minutes of CPU and, two runs at a
time, about 70 minutes after the spec check, which would take a two-core machine far past its
120-minute stop. CI's CPU, 383 min without the model fault and about 520 min with it, is still twice
the 190-minute budget, and the trim, model, system, whole-circuit restart, drivers and flow budgets are missed.
They stand on the pending list, after the attempts recorded in this section and in the CI runs of
2026-12-20 and the first of 2026-12-21.

### CI with the selection mode

The third CI run of 2026-12-21, at 4b6c458 with the selector, took 86.8 min (5208 s) on eight cores
and 425 min of user CPU, against 80.4 min and 383 min at eafb810. Its times a run (`make runtime`)
are below. Every bench that did not change took longer too (trim 3.4 to 5.1 min against 2.7 to 4.1,
system 32.6 to 36.0 against 28.9 to 32.9), so most of the difference is the machine's load and not
the selector. The model part of the model bench takes about 21 s a sample with both modes (0.35 min
on average), and the flow bench 5.9 min against 4.2 min, with the larger top and the repair of its
paths. The drivers bench came in at 1.8 to 2.0 min.

| Bench | Runs | Minutes, summed | Each |
| --- | --- | --- | --- |
| model | 12 | 167.1 | 11.47 to 16.17 |
| system | 3 | 102.2 | 32.58 to 36.00 |
| trim | 24 | 91.6 | 3.35 to 5.11 |
| system_restart | 1 | 41.9 | 41.94 |
| gatenet | 3 | 9.7 | 3.15 to 3.32 |
| restart | 3 | 8.7 | 2.83 to 2.95 |
| flow | 1 | 5.9 | 5.88 |
| drivers | 3 | 5.7 | 1.84 to 1.95 |
| edge | 3 | 5.4 | 1.72 to 1.84 |
| comparator | 3 | 2.0 | 0.58 to 0.79 |
| parkloop, mirror, logic, zout | 8 | 1.5 | 0.10 to 0.38 |
| all | | 441.8 | |

## Calibration logic timing

**The first sequencer missed setup by 3 ns at the slow corner.** In the stock OpenROAD flow (flow
bench, ss_n40C_1v60, 4 ns clock, 5 % derate) the worst path ran from the cell and bit indices
through `cell_index * BITS + bit_index` and its decode into all 40 trim bits, and the clock-to-output
of a flip-flop alone is 0.85 ns there. Two more paths missed by about 0.7 ns: `tick == 7` into the
trim enables, and comp into the trim bits. The search position is now two one-hot registers (one bit
a cell and one bit a trim bit), whose AND is the trial bit, and the step flags (step end, last step,
decide) are registered at tick 6 and used at tick 7. comp is captured in a flip-flop at the tick 6
edge, which leaves the comparator 3 clocks (12 ns) from the strobe's rise, against 4 before. Every
output stays cycle-identical, which the logic bench checks at every clock.

**Synthesis recoded the phase one-hot**, and the `phase != DONE` enable became an or4 and an or3 of
six state bits, 2.8 ns at ss_n40C_1v60, which missed by 0.87 ns. A separate `running` flip-flop,
cleared on the entry to DONE, is now the enable. The flow bench then gave 0.117 ns of setup slack
at the slow corner (the trim MSBs are set at reset, and those flip-flops take 1.43 ns from clock to
Q) and 0.113 ns of hold slack at the fast one.

The slow Liberty is ss_n40C_1v60, because the kit has no 1.7 V view at -40 C, and it is the slowest
view of the kit's set for these cells. The fast one is ff_n40C_1v95, faster than ff_100C_1v95 and so
the harder case for hold.

**`$isunknown` in Icarus 13.** In the logic bench, `$isunknown` on the concatenation of all the
sequencer's outputs returned 1 at some clocks (the first clock after a later reset, and at done)
while every bit printed as 0 or 1. The bench tests for unknowns with a reduction XOR compared against
`1'bx` instead, and two planted RTL slips without a reset (done and trim) showed that it still finds
X.

**Clock gate on DONE.** Without a gate the logic drew 1.73 mW at tt with calibration idle, half in the
clock tree and half in the flip-flops' clock pins. The sequencer's flip-flops now run on a gated
clock. `rtl/ganrz_clock_gate.sv` is the kit's integrated clock-gating cell (sky130_fd_sc_hd__dlclkp_1)
in synthesis and a latch, transparent while clk is low, with an AND in Icarus. We instantiate the
cell because Yosys does not reliably map a latch and an AND onto it. The enable is `!done`, so the
gate closes after the edge that registers done, when every output already has its DONE value. The
reset synchroniser stays on the free-running clock. An asserted RST_N clears it, and it clears done
asynchronously. The gate opens again in the next low half of clk, and the synchroniser takes the next
release as before, so a full calibration follows. No short pulse can reach a flip-flop. done rises
just after a rising edge, while clk is high and the latch is closed. A reset that clears done while
clk is low opens the latch only while the AND is held low by clk.

The logic bench checks this in every case. For 256 clocks after DONE every output must hold and the
gated clock must make no edge, and every edge of the gated clock must be an edge of clk in the same
direction. A second full calibration follows a reset asserted at DONE in the low half of the clock,
with the latch open, and gets the same per-clock, sequence and code checks as the first. A plain AND
without the latch, an enable tied high and a gate that never reopens each failed it in scratch runs.

**The gate first cost 0.73 ns at the slow corner.** With the stock clock tree synthesis on the whole
clk net, TritonCTS took the gate for a macro sink. It put two buffers ahead of it and four delay
buffers on the synchroniser's branch, and the gated flip-flops' clock arrived 1.85 ns after the port
edge against 0.94 ns before. Every registered output then missed its output delay, worst by
0.725 ns (flow bench, ss_n40C_1v60). The flow now builds the tree below the gate only
(`-clk_nets clock_gate.gated_clk`), and the port drives the gate and the synchroniser directly. The
clock reaches the gated flip-flops 1.2 to 1.3 ns after the port edge. That still left eleven outputs
up to 0.17 ns short: shunt, bypass, hold_reset and the trim MSBs, which reset high. The kit's set
flip-flop takes 1.38 ns from clock to Q there, against about 0.9 ns for the reset one, so these
outputs are now kept inverted in flip-flops that reset low. Outputs are cycle-identical.

The routed logic, flow bench on the final RTL:

| Figure | Value |
| --- | --- |
| Setup slack, slow / fast | 0.132 / 1.969 ns |
| Hold slack, slow / fast | 0.303 / 0.125 ns |
| Clock-gating check on the gate's enable, setup (slow) / hold (fast) | 1.44 / 0.62 ns |
| Routing DRC and antenna violations | 0 |
| Flip-flops behind the gate / on the free clock | 84 / 2 |
| Cell area / core area | 4576 / 12162 um² |

The worst hold path is the removal check from the synchroniser, whose clock runs ahead of the gate,
to the gated flip-flops' resets. The repair step pads reset_n for it. The slack moves by up to
0.07 ns and the running power by 8 % between runs of the same RTL with its declarations in another
order, because placement follows the netlist's order.

**Logic power.** The flow's power report does not know that the gate is closed. With a global
activity OpenSTA skips its propagation and gives every clock pin the clock's own activity, so it
still reads 1.77 mW after DONE. The flow bench therefore holds the inputs and the gate's enable low
and lets OpenSTA propagate the activities. Its rule for a clock gate then gives the gated clock zero
activity, and the bench checks that only the synchroniser's two clock pins still switch. The logic
draws 1.80 mW at tt while calibration runs (default activity, enable high) and 0.027 mW once DONE
has risen: 20 µW in the synchroniser's two flip-flops and 6 µW in the gate's clock pin (flow bench,
estimates). The clk input net (about 20 fF) is charged to the clock's driver outside the logic and
is in neither figure. With the 7.57 mW of the system bench the core draws 7.60 mW in transmit.

## Element selection

The second data mode puts a selector, `ganrz_select`, between the modulator's level and the cells'
D pins. With thermometer data cell k carries the same share of every level, so its trimmed charge
error comes back as harmonics of the tone, and at the worst mismatch samples those set the SFDR
(65.96 dBc at ff sample 2). With SHAPE high the selector runs two interleaved first-order shapers,
path 0 on the even samples and path 1 on the odd ones. Each path keeps a pointer and its own step
phase, which toggles on that path's steps. On an even step the path turns on the L cells from its
pointer onward and moves the pointer forward by L, and on an odd step it turns on the L cells behind
the pointer and moves it back by L. For example, the levels 3, 5, 2, 8 from reset turn on cells 0 to
2 (path 0), 0 to 4 (path 1), 1 and 2 (path 0, back from pointer 3), then all eight. Every cell's
usage error then alternates in sign about a sum that stays within ±7/8 of a cell, which is the
1 + z^-1 shaping at half the rate in each path and 1 + z^-2 at the full rate, with its zero at f_s/4.
A phase taken from the sample's parity instead would make each path plain data-weighted averaging,
which shapes by 1 − z^-2 and peaks at f_s/4 (design review, finding 28).

### The selector

D follows LEVEL by one clock, on the free-running clock, and the selector has its own two-flop reset
synchroniser like the sequencer's. The acting path's pointer and phase sit in one pair of registers
that swaps with the waiting path's pair every sample, so no path bit is needed, and the reset clears
both pairs and D. With SHAPE low the state is cleared at every clock, and from a cleared state the
selection is the thermometer code, so the data need no mode mux. The sample at which SHAPE falls
still uses the state it finds. We keep a path's pointer complemented while its phase is odd, which
makes both steps the same update, p' = ~(p + L), and turns the cell at place j of a step into a fixed
function of pointer and phase (place k − p forward, 6 − k − p backward, cell on when its place lies
below the level). Levels above 8 turn every cell on and leave the pointer where it is, as 8 does.
The model does not define them and the recorded sequences do not cover them, because the modulator
never gives them.

**The first selector missed setup by 0.25 ns at the slow corner.** It rotated the thermometer word
(bit-reversed on odd steps) by the pointer and updated the pointer with `p ± L`, with SHAPE gating
the pointer and phase ahead of both. In the flow (flow bench, ss_n40C_1v60, 5 % derate) the worst
path ran from the phase flip-flop through `shape & phase`, which complemented the level into one
shared adder, to waiting_pointer[2]: 2.8 ns of logic and −0.247 ns. The phase into the rotator missed
d[0] to d[3] by up to 0.14 ns. A tighter ABC target, `-noshare` and the flow's repair did not move
it. Two things were wrong. The adder held the phase, and the stock flow's full-adder extraction mapped
the sums onto the kit's fa and ha cells, which take 0.6 to 1.4 ns at ss. Runs of the flow bench on
scratch copies, same flow otherwise:

| Selector | Full-adder extraction | Worst setup slack, slow |
| --- | --- | --- |
| first: rotator, `p ± L`, SHAPE gating the state | on | −0.247 ns |
| first | off | −0.076 ns |
| place compare, complemented pointer, clamped level, mode mux on D | on | −0.332 ns |
| place compare, complemented pointer, clamped level, mode mux on D | off | −0.454 ns |
| place compare, complemented pointer, raw level, no mode mux | on | −1.072 ns |
| place compare, complemented pointer, raw level, no mode mux | off | +0.104 ns |

The last row is the committed selector, with its registers under other names. Committed, with the
flow's full-adder extraction turned off for the whole top (`ADDER_MAP_FILE` empty), the flow bench
gives +0.038 ns of setup at the slow corner and 0.054 ns of hold at the fast one (`signoff sim` at
84d09f5, and the same figures in the CI run at 4b6c458). The worst path is now LEVEL[3], with its quarter-period input delay, into the data
flip-flops through a hold buffer that the fast corner's zero input delay asks for. The margin is
thin, and as noted for the sequencer the slack moves by a few tens of picoseconds with the netlist's
order (0.104 against 0.038 ns for the same logic under other names).

### Testbench

The selector has its own testbench, `benches/ganrz_select_tb.sv`, which the logic bench runs after
the sequencer's and adds to the same failure count. It replays five recorded sequences (a modulated
tone, random levels, runs of 0 and 8, resets in the middle of a run, and SHAPE toggled), 9603 clocks
in all, and compares D[7:0] with the model's selection at every clock. `tests/cases/select_sequences.py`
writes the recordings from `ganrz.selection` and adds only the selector's timing: D follows LEVEL by
one clock, the third rising edge after RST_N rises is path 0's first step, and a step with SHAPE low
ends a run. A unit test regenerates the files and compares them with the committed ones, so the
recordings cannot drift from the model.

Three checks do not use the recording. After every step exactly L cells must be on. While SHAPE is
high each cell's usage error is summed in eighths over its own path's steps with alternating sign,
(−1)^m (8 d_k − L), and a sum outside ±7 fails. D must be 0 while RST_N is low and known on every
clock. The reset sequence runs first, straight from power-up with SHAPE high. **A first version had
SHAPE low during the power-up clocks**, and those clocks cleared the phases through the flip-flops'
else branch while reset_n was still unknown, which hid a phase left out of the reset (design review,
finding 30). With SHAPE high from power-up, a scratch copy without the phase resets gives D unknown
from the first step.

The planted fault `select_phase_parity` toggles the acting phase on every sample, so the step phase
follows the sample's parity. Every sample still turns on L cells, so the count check passes. On the
committed selector the comparison fails on 3257 of the 9603 clocks and the partial sums on 8621, one
FAIL line of each in every sequence (10 failures). Runs of 0 and 8 alone hardly show it, because
those levels turn on every cell or none wherever the pointers are.

### In the model

The model selects the cells in either mode (`ganrz/selection.py`). `shaped_by_steps` keeps the
algorithm sample by sample, and the sweep uses its closed form: a path's unwrapped pointer is the
alternating sum of its own levels, P[m+1] = P[m] + (−1)^m L[m], and step m turns on the L[m] cells
from min(P[m], P[m+1]) onward, modulo eight. Tests hold the two equal on random records and on runs
of 0 and 8. Each LO period's charge and each data edge's charge are formed from the cells that are on,
so the edge curve covers the shaped mode's extra switching. The tone sweep runs both modes, trimmed
and untrimmed, on the same 26 records with the same jitter and noise draws, and the thermometer
figures stayed bit-identical on all twelve parameter files of the CI run of 2026-12-21. The mode adds
about 6.5 s to a model bench sample (14.7 s before and 21 to 22 s after at tt sample 1, one run at a
time), mostly in FFTs, after the draws were made once a record and shared by the four settings (11 s
when every setting drew its own).

On those parameter files (extracted array) shaping gives 56.06 dB and 74.25 to 74.31 dBc at every
sample, trimmed or untrimmed, against 55.61 to 56.04 dB and 65.96 to 74.62 dBc trimmed on thermometer
data (down to 58.24 dBc untrimmed). The worst shaped line is the modulator's: equal cells give the
same 74.29 dBc in the same bin at ff sample 2 and ss sample 4. At ff sample 2, at the tone of its
worst thermometer SFDR, the cells' error part of the output is:

| Cells | Mode | Largest in-band line | In-band total |
| --- | --- | --- | --- |
| trimmed | thermometer | −66.1 dBc | −65.8 dBc |
| trimmed | shaped | −119.9 dBc | −104.8 dBc |
| untrimmed | thermometer | −70.5 dBc | −68.6 dBc |
| untrimmed | shaped | −111.4 dBc | −101.4 dBc |

The modulator's in-band noise is −56.0 dBc against these, so no figure of the mode depends on the
trim (design review, finding 32). The plan's 55.9 dB and 66.6 dBc were for a = 0.29 dither; the
model's 0.35 LSB gives the figures above.

The model tests give the mode known answers. Each cell's usage error keeps its density within 2 MHz
of f_s/4 about 26.5 dB below its mean elsewhere (the test asks for 20 dB), while the parity variant,
written in the test as the contrast, lies 2.5 to 3 dB above its mean there. One cell 1 % strong with
otherwise ideal parameters puts a fifth harmonic 15 dB above the noise per bin on thermometer data
(the test asks for 10 dB), and with shaping that cell's error stays 23 dB below the noise per bin in
every in-band bin.

### Flow and power

The sequencer and the selector go through the flow as one top, `ganrz_digital`. The selector is kept
as its own module through synthesis, so that the power script can add up its cells, which also keeps
the two reset synchronisers apart (flattened, Yosys merged them into one pair). The flow bench names
the 20 flip-flops on the free-running clock by group and fails on any other.

**The selector loaded the clock port.** Straight on the port, its 18 flip-flops made the port's buf_2
drive 21 clock pins with a 0.67 ns edge at the slow corner, the clock gate opened later, and the
sequencer's outputs missed their output delay by up to 0.27 ns. The top gives the selector a
clkbuf_8 of its own, marked dont_touch before the flow's buffer removal, which otherwise takes it out.
A clock tree below it put 0.94 ns of insertion delay on the selector, and the hold repair then had to
put 1.25 ns delay cells on LEVEL, so the buffer drives the 18 clock pins alone.

The power script holds the sequencer's gate enable low and runs the selector on a random level from
0 to 8 each clock. OpenSTA's own propagation around the selector's loops gave every pointer and data
flip-flop about one toggle a clock, so the flip-flops' activities are set from the algorithm: with
SHAPE low the state stays at zero and d[k] toggles with probability 2(8 − k)(k + 1)/81, and with SHAPE
high every state and data bit toggles in half the clocks (checked clock by clock on 65 536 random
levels, for the complemented pointer too). With the committed selector (CI run at 4b6c458) the
selector draws 0.449 mW with thermometer data and 0.804 mW with shaping, and the logic with the
sequencer gated off 0.476 and 0.831 mW (estimates, tt). Its clock alone is about 0.25 mW (66 uW in the
buffer and 182 uW in the flip-flops, first selector), so the design review's 0.3 mW (finding 33) is
missed by the data's share. The selector takes 1342 um² of the 5954 um² of cells.

The drivers' energy for one cell toggle comes from a copy of the drivers bench's deck at tt: 1.036 mW
where every cell toggles each period and 0.515 mW over the 6,2,2,6 window give 347 fJ a toggle, or
86.8 uW for each toggle a sample at 250 MS/s. The model's selection on the −3 dBFS tone gives 2.60
toggles a sample with thermometer data and 3.99 with shaping (mean of the 26 sweep records), against
2.0 for the system bench's pattern. The core therefore draws about 7.57 + 0.05 + 0.48 = 8.10 mW with
thermometer data and 7.57 + 0.17 + 0.83 = 8.57 mW with shaping (estimates, tt), against 10 mW. The
plan's 0.35 mW for the drivers' extra switching was about three times the measured 0.12 mW between the
modes.

## Model

The model follows the equations in its code: V = U + (1 + z^-2) E with a nine-level quantiser and
in-loop dither with its own zero at f_s/4, thermometer data, each LO period's differential charge as
the sum of (2 d_k - 1) Q_k, the data edges' charge from the edge curve at the start of each sample,
1 ps rms of jitter on every LO period and on every sample's clock edge, and thermal noise from one
cell's `.noise` density at the crest scaled by its duty (an estimate). SNDR and SFDR are the worst
over 13 tone offsets from -1.95 to +1.95 MHz (0 included) and two phases, 2^18 samples a record.

**Dither.** The modulator's own error sets the ceiling. Nine levels leave white error of LSB²/12,
and 1 + z^-2 passes 1.08·10^-4 of it into ±2 MHz, so a −3 dBFS tone reaches at most 56.5 dB. Plain
uniform dither adds its power to E. At ±0.3 LSB it left the worst SNDR at 54.2 dB (ideal cells, 1 ps
of jitter, seeds 1 to 3, 2^18 samples), and limit cycles still held the SFDR to 63.5 dBc. The
model's dither therefore has a zero of its own at f_s/4, d[n] = r[n] + r[n−2] with r seeded and
uniform within ±0.35 LSB. Inside the loop its in-band part is shaped twice and costs almost nothing,
while its full-band part breaks the limit cycles. The same sweep gives 55.96 dB and 73.9 dBc.
(1 + z^-2)²·r at 0.2 LSB gives the same (55.95 dB, 73.5 dBc) with four times the clips. `make
dither` sweeps plain, r[n] + r[n−2] and (1 + z^-2)²·r over their amplitudes, with and without
jitter, and draws `doc/dither.png`.

**Clipping.** The quantiser sees u + d[n] + d[n−2] + q[n−2], because E carries the dither. For
r[n] + r[n−2] the dither sum peaks at 4a, so the nine levels hold every sample only up to a = 0.29
(design review, finding 21). The modulator counts the samples whose wanted level falls outside 0 to
8 before the clamp, and the model bench prints that count as `clipped_samples`, summed over the 26
records of the tone sweep (trimmed and untrimmed share them). We allow rare clips. A clip only adds
to E, which the loop shapes like the rest, and the sweep shows what they buy. At 0.29 LSB, without a
clip, the worst SFDR is 67.8 dBc, only 1.8 dB above the stretch row before any cell mismatch. At
0.35 LSB it is 73.9 dBc, with 139 clipped samples in 6.8 million (about one in 50 000), and the
worst SNDR is the same within 0.02 dB. The sweep picks among settings that clip less than one sample
in 10 000. The worst SNDR of every shaped setting near the top agrees within 0.1 dB, which is the
spread between seeds, so the SFDR decides, and among SFDR figures within 1 dB, the fewer clips. Note
that clipping rises quickly above −3 dBFS, to one sample in 900 at −2 dBFS and 1 % at −1 dBFS.

**Record length.** The worst SFDR of a trimmed sample is set by the cells' third harmonic, which
lands in band at f_s/4 − 3δ for a tone at f_s/4 + δ. In short records the modulator adds a line of
its own to that bin. At ff sample 2 the harmonic read −64.0 to −64.5 dBc at 2^15 and 2^16 samples
and −65.8 to −66.0 dBc from 2^17 to 2^20, while the same bin with equal cells fell from −77 dBc to
below −91 dBc. With (1 + z^-2)²·r dither it settled only from 2^18 (at ss sample 4, −66.2 to −66.5
dBc up to 2^17 and −68.0 to −68.5 dBc beyond). The model therefore runs 2^18 samples a record, about
23 s a sample in the model bench. Figures above about 71 dBc are still the modulator's lines and the
record's largest noise bin, and they move by 1 to 2.6 dB with the record, but they lie 5 dB or more
above the stretch row.

The worst trimmed sample of each corner, model alone on the parameter files of the model bench
runs of 2026-12-21 (signoff sim, four samples a corner, extracted array), worst SFDR in dBc:

| Dither | Sample | 2^15 | 2^17 | 2^18 |
| --- | --- | --- | --- | --- |
| (1 + z^-2)²·r, 0.2 LSB | tt 4 | 67.75 | 68.93 | 71.26 |
| (1 + z^-2)²·r, 0.2 LSB | ss 4 | 65.58 | 66.37 | 68.04 |
| (1 + z^-2)²·r, 0.2 LSB | ff 2 | 64.02 | 64.71 | 66.05 |
| r[n] + r[n−2], 0.35 LSB (model) | tt 4 | 68.57 | 70.80 | 71.23 |
| r[n] + r[n−2], 0.35 LSB (model) | ss 4 | 66.12 | 67.61 | 67.94 |
| r[n] + r[n−2], 0.35 LSB (model) | ff 2 | 64.53 | 65.70 | 65.96 |

**What limits the SFDR.** With the dither fixed, the trimmed cells' third harmonic sets the worst
SFDR of every sample below about 71 dBc. In the model bench runs on the extracted array (four
samples at each corner), ff sample 2 gave 65.96 dBc, its third harmonic, while the same bin with
equal cells lies at −97 dBc. ss sample 4 gave 67.94 dBc, also from its third harmonic. The worst
SNDR of the twelve samples was 55.61 dB (ff sample 2).

**Mismatch.** One random draw of the eight charges, otherwise ideal, with the earlier plain ±0.3 LSB
dither and 2^15 samples: 0.5 % rms gave 54.50 dB and 61.76 dBc, 1 % rms 51.79 dB and 54.82 dBc, so a
spread near 1 % rms would miss the SFDR row. That is why the untrimmed figures sit near the limit.

## Model bench

The model bench makes three ngspice runs a sample and then runs the model on the parameter file it
writes (`model_parameters.json` in the run folder).

| Run | What it gives the model |
| --- | --- |
| search | the trim bench's deck, search and both charge transients: codes, charges trimmed and at code 16, cell 0's pulse, and a `.noise` of cell 0's output current at 437.5 MHz with G held at the crest |
| edge | the real drivers, cell 3 toggling, the clock at -150, 0 and +150 ps: the zero point and the charge that a rising and a falling edge move |
| image | drivers, the array at the found codes, the gate network in transmit and the balun into 50 ohm, no FSM or comparator: the balun's transfer (AC, the array loading OUTP and OUTN) and the image of the 6,2,2,6 pattern |

The zero point is where SWP and SWN of the toggling cell cross at zero clock offset, 507 ps after
G's trough at tt. An edge's charge is measured against an ideal switch at that point, built from the
same run's steady periods on either side. The image window starts at the first multiple of 16 ns
after three time constants of G (tau from G's admittance at 1 MHz, 98 ns at tt) and holds two
periods of the pattern. G's mean over the window is printed against VR's, and the image error is not
printed when they differ by more than 1 mV.

**The trim transient reads the charges 2.5 % low**, because it runs over the first 112 ns, while G's
mean is still 2 to 6 mV below VR. Both charge sets are scaled so that the trimmed cells add up to the
settled image run's mean tap current (factor 1.023 to 1.026, printed as `charge_scale`). The ratios
between cells come from the trim transient unchanged. Without the scale the model read the image
0.08 to 0.12 dB low at tt, with it 0.11 to 0.12 dB high.

**Step size.** The image at tt (codes 16) read -12.714, -12.572 and -12.548 dBm with the step capped
at 100, 50 and 25 ps. The bench keeps 50 ps. The system bench caps at 100 ps, so its image_dbm reads
about 0.15 dB low.

**The edge charge is the switch gate's swing.** At tt a rising edge takes 1.11 % of a period's
charge from OUTP and a falling one adds 1.06 %, and both move by less than 0.01 % across plus or
minus 150 ps, so the zero region holds. The charge is M2's gate-drain coupling of the switch gate's
swing, nearly equal and opposite for the two edges, so it acts as a small linear filter on the data.

**The model's fault.** The circuit fault that the model must catch is the comparator mirror's
output pfet entered at a tenth of its width. CAL then sits low at every trial, the search drops every
bit, and all eight cells stay at code 0. A fault common to every cell (a wrong mirror ratio, a slow
driver, a shifted gate bias) is otherwise linear in a thermometer array and leaves SNDR and SFDR
nearly alone, so the fault that moves them is one that defeats the trim. Its check reruns the sfdr
row, twelve model bench samples.

With the earlier plain ±0.3 LSB dither and 2^15 samples the fault gave 54.13 dBc at ss sample 4 and
54.54 dBc at tt sample 4 (CI run of 2026-12-20). After the dither change it was checked once, with
signoff sim of the model bench on a patched copy, four samples at each corner (extracted array,
2026-12-21). Every sample's codes were 0. The sfdr row still catches it, but only at ss sample 4,
with 57.80 dBc against 58. The worst samples at tt and ff gave 58.36 and 58.40 dBc, and the sndr row
catches nothing (53.76 dB worst). The limiting line is the third harmonic of the tone from the
untrimmed cells, and the same bin with equal cells lies at −97 dBc. The old catch was about 3 dB
helped by a modulator line in that bin, which the shaped dither removes (ss sample 4 at code 16,
plain dither at 2^15: 54.66 dBc with −65.6 dBc in that bin for equal cells). The catch now has
0.2 dB of margin, so another mismatch draw could let the fault through.

**CI with the model bench.** The CI run of 2026-12-20 that first held the model bench and the
logic took 7047 s (117 min) on eight cores: the spec check 3688 s and the faults 3296 s. The
signoff command plants each fault in a copy and reruns its row with two cores, so the model fault
ran its twelve model bench samples two at a time, about 8.5 min a pair, and took about 55 min. It
caught the fault (SFDR 54.13 dBc at ss sample 4, 54.54 dBc at tt sample 4, 57.48 dBc at ss sample 1).
With it, CI came within 3 minutes of its 120-minute stop, so the fault now runs only with
`--release` (`make fault-model`). The next CI run, without it, took 3663 s (61 min), with the same
figures. The model
bench's samples took 7 to 12 min each (428 to 691 s) under the full load of the spec check, inside
their
`minutes` of 30. Both times stand on the pending list.

<!-- begin: mismatch run -->
## Mismatch run of the trim bench

This section is generated by `make mismatch`, which replaces it on every run.

The table sums up a long mismatch run of the trim bench at each corner. A sample's figure is its
worst cell, the distance of that cell's charge per LO period from the mean of the eight cells,
after trim and at code 16 (untrimmed). The yield is the share of samples whose worst cell is
within 1 %.

| Corner | Run | Array | Samples | Trimmed mean | Sigma | Worst | Yield | Untrimmed mean | Sigma | Worst | Yield |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2026-12-20 | extracted | 48 | 0.285 % | 0.083 % | 0.469 % | 100.0 % | 0.813 % | 0.269 % | 1.370 % | 77.1 % |
| ss | 2026-12-20 | extracted | 48 | 0.296 % | 0.081 % | 0.489 % | 100.0 % | 0.877 % | 0.292 % | 1.488 % | 68.8 % |
| ff | 2026-12-20 | extracted | 48 | 0.299 % | 0.078 % | 0.462 % | 100.0 % | 0.803 % | 0.267 % | 1.344 % | 77.1 % |
<!-- end: mismatch run -->
