# Design notes

Notes on what failed while the circuit was being built, why, and what was changed. Figures are from
the schematic, at the corner named, and from the bench named.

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

## Whole circuit (system bench)

**The latch was mis-resolved at ngspice's coarse steps.** ngspice lowers trtol to 1 when XSPICE
devices are present, so the first system bench set `.option xtrtol=7` to give the analog devices
their usual truncation tolerance back. At that setting two of the FSM's eight codes came out 2 LSB
from those of the DC search at tt; the looser error control lets the StrongARM latch's
regeneration be integrated too coarsely to resolve its decisions. Runs at tt, one thread each, with other runs on the machine (signoff sim, system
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

**Run time.** One thread a corner, the three corners side by side on an eight-core machine, with
trtol 1 and KLU: 643 s at tt, 750 s at ss and 674 s at ff, inside the budget of 15 minutes a
corner.

**CI wall time.** The CI run of 2026-12-20 (`.ci/run` on a clean clone with an empty HOME, eight
cores) took 876 s, of which 860 s were the spec check, inside the budget of 30 minutes.

<!-- begin: mismatch run -->
## Mismatch run of the trim bench

This section is generated by `make mismatch`, which replaces it on every run.

The table sums up a long mismatch run of the trim bench at each corner. A sample's figure is its
worst cell, the distance of that cell's charge per LO period from the mean of the eight cells,
after trim and at code 16 (untrimmed). The yield is the share of samples whose worst cell is
within 1 %.

| Corner | Run | Array | Samples | Trimmed mean | Sigma | Worst | Yield | Untrimmed mean | Sigma | Worst | Yield |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2026-12-20 | schematic | 4 | 0.272 % | 0.061 % | 0.363 % | 100.0 % | 0.884 % | 0.150 % | 1.024 % | 75.0 % |
| ss | 2026-12-20 | schematic | 4 | 0.300 % | 0.097 % | 0.417 % | 100.0 % | 0.960 % | 0.164 % | 1.107 % | 50.0 % |
| ff | 2026-12-20 | schematic | 4 | 0.300 % | 0.040 % | 0.353 % | 100.0 % | 0.858 % | 0.145 % | 0.997 % | 100.0 % |
<!-- end: mismatch run -->
