# Ganrz datasheet

Ganrz is a return-to-zero RF DAC core for a sub-GHz transmitter on SKY130, with one 1.8 V supply.
Eight unary nfet current cells have their gates driven by a 500 MHz sine, so each cell delivers
one current pulse per LO period and is at zero around every trough of the LO. The 250 MS/s
thermometer data steer each cell between OUTP and OUTN, and every data edge falls in a zero of the
current, so the data edges move almost no charge. A 62.5 MHz input therefore comes out at
500 − 62.5 = 437.5 MHz, the image that a transmitter uses. At reset a successive-approximation
FSM trims each cell's 5-bit gate width against a reference cell, which lets the sources stay small
and uncascoded.

The data come from a nine-level band-pass modulator (NTF 1 + z^-2) outside the core, and the
core's main figure is the SNDR in 4 MHz around 437.5 MHz. A small front-end block, `ganrz_select`,
turns the modulator's level into the eight cells' data. With SHAPE low it sends thermometer data, as
the specification has it. With SHAPE high it selects the cells with band-pass mismatch shaping, which
moves every cell's charge error out of the band, so that no in-band figure depends on how well the
trim landed.

```
                 +------------------+   G    +-------------------------------+  OUTP  +-------+
  LO  ---------->|  ganrz_gatenet   |------->|  ganrz_array                  |------->|       |
  (500 MHz)      |  C_C, R_B,       |        |  dummy C0 C1 C2 C3 REF C4 ..  |  OUTN  | balun |--> 50 ohm
                 |  replica, park   |        |  C7 dummy, 5-bit trim a cell  |------->|       |
                 +------------------+        +-------------------------------+        +-------+
                        ^ park controls         ^ SWP/SWN    ^ TRIM, SEL    | CAL, CALREF
  CLK (250 MHz) --+     |                       |            |              v
  ganrz_select ---+-----|------------> ganrz_drivers         |       ganrz_comparator
  ^ LEVEL, SHAPE  |     |   D[7:0]                           |       (pfet mirror, StrongARM)
  RST_N ----------+--> ganrz_cal (FSM) ----------------------+              |
                        ^                                                   |
                        +---------------------- COMP ----------------------+
```

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 1.7 to 1.9 V, one supply for every block |
| CLK | input | 250 MHz data clock, CMOS levels |
| LO | input | 500 MHz sine, about +3.7 dBm available from a 50 ohm source through a DC block; terminated on chip to VTERM (about VDD/2) |
| LEVEL[3:0] | input | modulator level, 0 to 8, sampled on the rising edge of CLK; higher values are taken as 8 |
| SHAPE | input | static: 0 thermometer data, 1 band-pass mismatch shaping |
| D[7:0] | internal | the cells' data from `ganrz_select`, one clock after LEVEL; D[k] = 1 steers cell k onto OUTP |
| RST_N | input | active low; calibration starts at its release |
| OUTP, OUTN | output | current outputs, into a balun whose centre tap is at VDD |
| DONE | output | calibration finished and G settled at its DC level |

## Operating conditions

| Parameter | Value |
| --- | --- |
| Supply | 1.7 to 1.9 V |
| Temperature | −40 to 85 C |
| LO | 500 MHz, open-circuit amplitude 0.967 V from 50 ohm through 100 pF |
| Clock | 250 MHz; its phase is set once so that the switches cross at the trough of the cell current (0.45 ns after the LO trough at G) |
| Load | balun of 100 ohm differential in band into 50 ohm, loaded Q of 10 at 437.5 MHz, centre tap at VDD |
| Full scale | eight cells; −3 dBFS is the pattern 6, 2, 2, 6 at f_s/4 |

## Calibration

The FSM runs one step every eight clocks (31.25 MHz). After reset is released it goes through the
phases below, then holds its codes and raises DONE. A reset in the middle of the sequence starts it
again from the restore phase, which removes any park charge from the coupling capacitor. In the
whole-circuit run with a reset while cell 3 is searched (system_restart bench, tt, extracted array)
the second calibration found the same eight codes as the first and took the same 2.697 us.

| Phase | Steps | Time | What happens |
| --- | --- | --- | --- |
| Restore | 12 | 384 ns | LO pad disconnected, R_B bypassed, crest store cleared, G at its DC level |
| Crest sample | 4 | 128 ns | the LO runs and the gate network samples the crest of G |
| Park | 8 | 256 ns | the LO is shunted and G is held at the sampled crest as DC |
| Search | 8 × (1 + 5) | 1536 ns | each cell in turn is selected and its 5-bit code found, MSB first, against the reference |
| Unpark | 12 | 384 ns | G is brought back to its DC level before the bypass and shunt are released |
| Total | 84 | 2688 ns | plus two clocks of reset synchroniser |

In the search every cell but the one under test is steered onto OUTN, so the source rail carries the
same crest current as in transmit. The cell under test and the reference meet through the same
mirror and latch, so the comparator's offset becomes a gain error common to all cells.

## Electrical characteristics

Every figure below comes from the third CI run of 2026-12-21, at commit 4b6c458 (`.ci/run`
on a clean clone, eight cores, `signoff run` on `signoff/ganrz.toml` and `signoff/ganrz_array.toml`),
which gave every analog figure of the run before it at eafb810 again.
The corners are tt (1.8 V, 27 C), ss (1.7 V, −40 C, resistors and capacitors high) and ff (1.9 V,
85 C, low). The unit array is extracted from its layout (capacitance only) in every bench that holds
it. The drivers, gate network and comparator are schematics. The tt column is the typical figure and
the ss and ff columns bound
it. Where a row has mismatch samples, each column gives the worst of them.

| Parameter | Condition | Limit | tt | ss | ff | Unit | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Charge per period, worst cell from the mean, after trim | 8 mismatch samples | at most 1 | 0.338 | 0.391 | 0.399 | % | trim bench, extracted |
| The same, untrimmed (code 16) | 8 mismatch samples | | 1.079 | 1.189 | 1.075 | % | trim bench, extracted |
| Calibration time | reset release to DONE | at most 3 | 2.697 | 2.697 | 2.697 | us | system bench, extracted |
| Charge change for a data edge ±150 ps about the zero point | one cell | at most 0.2 | 0.010 | 0.030 | 0.015 | % | edge bench, extracted |
| Output impedance of one cell at 437.5 MHz | gate at crest, 85 C | at least 10 | | 109.8 | | kohm | zout bench, extracted |
| Image power into 50 ohm | 6,2,2,6 pattern after calibration | at least −16 (tt), −19 | −12.62 | −11.38 | −14.05 | dBm | system bench, extracted |
| Supply power, analog | calibration idle | at most 10 | 7.57 | | | mW | system bench, extracted |
| Supply power, logic | calibration running, 250 MHz | | 2.14 | | | mW | flow bench, OpenROAD estimate, default activity |
| Supply power, logic | calibration idle, inputs held | | 0.275 | | | mW | flow bench, OpenROAD estimate, gated clock at zero activity, selector clocked |
| Supply power, logic | calibration idle, thermometer data | | 0.476 | | | mW | flow bench, OpenROAD estimate, random levels |
| Supply power, logic | calibration idle, shaped data | | 0.831 | | | mW | flow bench, OpenROAD estimate, random levels |
| Supply power, analog and logic | calibration idle, thermometer data, −3 dBFS tone | | 8.10 | | | mW | estimate: system bench, the drivers' extra toggles, flow bench |
| Supply power, analog and logic | calibration idle, shaped data, −3 dBFS tone | | 8.57 | | | mW | estimate: system bench, the drivers' extra toggles, flow bench |
| LO amplitude at G | transmit | 0.36 to 0.44 | 0.394 | 0.393 | 0.374 | V | gatenet bench, schematic |
| Zero region, half-width | G 0.1 V below V_DC | at least 300 | 402 | 386 | 402 | ps | gatenet bench, schematic |
| Switch gate edge, 20 to 80 % | rise / fall | at most 100 | 38 / 23 | 50 / 26 | 34 / 22 | ps | drivers bench, schematic |
| Phase margin, comparator mirror loop | | at least 60 | 70.9 | 72.6 | 71.1 | deg | mirror bench, schematic comparator, extracted array as load |
| Phase margin, park hold loop | | at least 60 | 76.8 | 79.4 | 75.6 | deg | parkloop bench, schematic gate network, extracted array |

The power row of the specification covers the transistor circuits. The logic, which ngspice runs as
behavioural code, is quoted beside it from the flow.

## Spectral performance

SNDR and SFDR are those of the model, because a transistor run long enough to resolve 4 MHz at
437.5 MHz is far beyond a CI run. The model takes every parameter from transistor runs that the
model bench makes at the same corner and mismatch sample: each cell's charge per LO period after the
DC search and at code 16, one cell's pulse shape, the charge that a data edge moves against its
position about the zero point, a `.noise` of one cell at the crest, and the balun's transfer with the
array as load. The input is a −3 dBFS tone from a nine-level band-pass modulator (NTF 1 + z^-2,
in-loop dither r[n] + r[n−2] with r uniform within ±0.35 LSB), with 1 ps rms of jitter on every LO
period and every data edge. Each figure is the worst over 13 tone offsets across the band and two
starting phases, in records of 2^18 samples.

| Corner | SNDR, trimmed | SNDR, untrimmed | SFDR, trimmed | SFDR, untrimmed | Clipped samples | Image error |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 55.92 to 56.04 dB | 54.26 to 55.81 dB | 71.23 to 74.03 dBc | 59.11 to 70.02 dBc | 135 | 0.098 to 0.120 dB |
| ss | 55.77 to 56.03 dB | 53.95 to 55.76 dB | 67.94 to 74.62 dBc | 58.24 to 69.11 dBc | 135 | 0.084 to 0.104 dB |
| ff | 55.61 to 56.01 dB | 54.29 to 55.82 dB | 65.96 to 73.96 dBc | 59.19 to 70.19 dBc | 135 | 0.116 to 0.137 dB |

Each range is over the four mismatch samples of the model bench at that corner, on the extracted
array. The limits are 50 dB SNDR, 58 dBc SFDR and 0.5 dB of image error. The SNDR stretch row
(55 dB) is met at every sample. The SFDR stretch row (66 dBc) is met at eleven samples and missed at
ff sample 2 by 0.04 dB, where the line is the third harmonic of the tone from the trimmed cells'
charge errors (f_s/4 − 3δ for a tone at f_s/4 + δ). With equal cells the same bin lies at −97 dBc,
so on the thermometer path that line is the cells' and not the modulator's. The clipped samples are
the modulator's, summed over the 26 records of the tone sweep (about one sample in 50,000).

The untrimmed figures (every cell at code 16) show what the calibration is for: without it the SFDR
falls to 58.2 dBc in one ss sample, close to the 58 dBc of the specification.

### Band-pass mismatch shaping

With SHAPE high, `ganrz_select` runs two interleaved pointer shapers, one for the even and one for the
odd samples. On its own even steps a path turns on the L cells from its pointer onward and moves the
pointer forward by L, and on its odd steps it turns on the L cells behind the pointer and moves it
back. Every cell's usage error then alternates in sign about a bounded sum, which shapes it by
1 + z^-2 with its zero at f_s/4, in the band (the off-chip scheme of the thesis, section 4.2.1,
Figure 4-2). The model follows the selector bit for bit, on the same records, jitter and noise draws
as the thermometer figures above.

| Corner | SNDR, trimmed | SNDR, untrimmed | SFDR, trimmed | SFDR, untrimmed |
| --- | --- | --- | --- | --- |
| tt | 56.06 dB | 56.06 dB | 74.27 to 74.30 dBc | 74.26 to 74.31 dBc |
| ss | 56.06 dB | 56.06 dB | 74.27 to 74.29 dBc | 74.25 to 74.31 dBc |
| ff | 56.06 dB | 56.06 dB | 74.27 to 74.29 dBc | 74.26 to 74.31 dBc |

These come from the model bench in the CI run at 4b6c458 (extracted array), and every SNDR lies
between 56.055 and 56.062 dB. The project's rows for the mode
ask for 55 dB and 66 dBc, trimmed and untrimmed. In this mode the worst line is the modulator's own,
at the level that equal cells give (74.29 dBc at ff sample 2 and ss sample 4 with equal cells, in the
same bin), so no figure of the mode depends on the trim. At ff sample 2 the trimmed cells' error,
which puts a −66.1 dBc third harmonic into the band on thermometer data, leaves no line above
−119.9 dBc with shaping. Out of the band the output in either mode is the modulator's shaped
noise, rising to about −60 dBc at ±20 MHz, as the plot below shows.

The mode costs switching. The tone turns 3.99 cells a sample on or off with shaping against 2.60 with
thermometer data (model's selection, mean of the 26 sweep records), and the drivers and the selector
draw more (see the power rows). The data edges still fall in the current's zero region, because the
drivers retime D on CLK, and the model covers their charge through the edge curve in both modes.

![Model output over 40 MHz around 437.5 MHz at ff sample 2, the sample with the lowest thermometer SFDR, trimmed cells, with thermometer data (top) and with band-pass mismatch shaping (bottom), both at the tone of the thermometer path's worst SFDR; model on the parameter files of the CI run of 2026-12-21 at eafb810, extracted array](model_spectrum_modes.png)

image_match compares the model with a transistor run of the 6,2,2,6 pattern (array at the found
codes, drivers, gate network and balun, G settled to within 1 mV of VR, two whole 16 ns periods).
What it compares is the pulse's 437.5 MHz content, the charge that the data edges move and the
balun's transfer. The model's charge per period is not independent of that run: both charge sets are
scaled so that the trimmed cells add up to the settled run's mean tap current, because the trim
transient reads the charges before G has settled. The ratios between cells come from the trim
transient unchanged. The model agrees with the transistors on the image within 0.14 dB at every
corner and sample.

![Model output around 437.5 MHz, tt sample 1, for the tone of the worst SFDR](model_spectrum.png)

![Charge per period of each cell against the mean, untrimmed and trimmed, every corner and sample of the model bench](charge_error.png)

![Charge moved by a data edge against its position about the zero point, sample 1 of each corner](edge_curve.png)

The modulator's own error sets the ceiling of the main figure. Nine levels leave white error of
LSB²/12, and 1 + z^-2 passes 1.08·10^-4 of it into the 4 MHz band, so a −3 dBFS tone reaches at most
56.5 dB. Plain uniform dither adds its power to that error and leaves the worst SNDR about 2 dB
below the ceiling, while too little of it leaves limit cycles. Dither with a zero of its own at
f_s/4 (r[n] + r[n−2], or (1 + z^-2)²·r) is shaped twice in band, so it costs almost no SNDR and can
be made large enough to break the limit cycles. The model uses r[n] + r[n−2] with r uniform within
±0.35 LSB, which clips about one sample in 50 000 at −3 dBFS. The sweep below uses ideal equal cells
with 1 ps of jitter, 2^18 samples a record, and the worst of three seeds (`make dither`).

| Dither | a (LSB) | Worst SNDR (dB) | Worst SFDR (dBc) | Clipped samples in 6.8 million |
| --- | --- | --- | --- | --- |
| none | 0 | 47.70 | 54.03 | 0 |
| uniform ±a | 0.25 | 54.13 | 61.39 | 0 |
| uniform ±a | 0.3 | 54.16 | 63.46 | 0 |
| uniform ±a | 0.4 | 53.78 | 70.03 | 0 |
| r[n] + r[n−2] | 0.29 | 55.97 | 67.78 | 0 |
| r[n] + r[n−2] | 0.35 (model) | 55.96 | 74.07 | 139 |
| r[n] + r[n−2] | 0.4 | 55.90 | 77.41 | 1572 |
| (1 + z^-2)²·r | 0.146 | 55.81 | 65.41 | 0 |
| (1 + z^-2)²·r | 0.2 | 55.95 | 73.70 | 537 |
| modulator ceiling | | 56.5 | | |

![Worst SNDR and SFDR of the model against the kind and amplitude of the dither, ideal cells, with the modulator's 56.5 dB ceiling](dither.png)

## Noise

ngspice has no periodic noise analysis, so the thermal noise is an estimate: one cell's output
current noise at 437.5 MHz with its gate held at the crest (`.noise`), scaled by the cell's duty
(the mean of its current over a period against the crest, 0.26 to 0.27) and summed over eight
cells. Against the −3 dBFS image in 4 MHz this gives an SNR of 87.9 dB at ff, 89.6 dB at tt and 91.3
dB at ss (model bench, estimate), far above the
quantisation and jitter limits.

## Digital logic

The calibration FSM and the element selector go through the PDK's stock OpenROAD flow on sky130hd
as one top, `ganrz_digital`, at 250 MHz, and are timed on the routed design at ss_n40C_1v60 and
ff_n40C_1v95 with a 5 % derate. LEVEL and SHAPE have the same input delay as COMP, a quarter of the
period. The figures come from the flow bench in the CI run at 4b6c458, and the powers are OpenSTA
estimates at tt.

| Figure | Value |
| --- | --- |
| Setup slack, slow / fast | 0.038 / 1.958 ns |
| Hold slack, slow / fast | 0.298 / 0.054 ns |
| Routing DRC and antenna violations | 0 |
| Flip-flops | 104: 84 behind the clock gate (sky130_fd_sc_hd__dlclkp_1), 20 on the free-running clock (two reset synchronisers, the selector's pointers, phases and data) |
| Cell area / core area | 5954 / 15315 um², of which the selector 1342 um² |
| Power, calibration running / idle with inputs held | 2.14 / 0.275 mW |
| Power after calibration, thermometer / shaped data | 0.476 / 0.831 mW, of which the selector 0.449 / 0.804 mW |

The selector's flip-flops run on the free-running clock, so they draw about 0.25 mW whatever the
data, and its logic adds the rest. For the data power the level is a random value from 0 to 8 each
clock, and the selector's register activities are set from the algorithm (half the clocks for every
pointer, phase and data bit with shaping), because OpenSTA's propagation around its loops gave them
about one toggle a clock. The worst setup path at the slow corner is LEVEL[3] into the data flip-flops,
through a hold buffer that the fast corner's zero input delay asks for.

The self-checking testbenches (Icarus) have 0 failures. The sequencer's runs eight seeds and a range
case, each with a full calibration, a second one after a reset at DONE, a reset in the middle of the
search and the restart after it, and checks every output at every clock, that the outputs hold and
that the gated clock stops after DONE. The selector's compares D[7:0] on 9603 clocks of five recorded
level sequences with the model's selection, checks that exactly L cells are on, that every cell's
alternating partial sums stay within ±7/8 on each path, and that D is 0 in reset and never unknown.

The clock of everything but the reset synchronisers and the selector is gated off once DONE rises.
With the analog power of the system bench (7.57 mW on the 6,2,2,6 pattern, 2.0 toggles a sample),
the drivers' 347 fJ for each further cell toggle (86.8 uW for one toggle a sample) and the logic, the
core draws about 8.10 mW at tt with thermometer data (2.60 toggles a sample on the −3 dBFS tone) and
8.57 mW with shaping (3.99 toggles a sample). These are estimates. The energy per toggle comes from a
copy of the drivers bench's deck at tt with the power measured where every cell toggles each period
(1.036 mW) and over the bench's 6,2,2,6 window (0.515 mW). The analog power during the 2.7 us of
calibration is not measured, so no sum is given for it.

## Layout

The unit array is one row at a 31.8 um pitch, 350 um × 32 um: dummy, C0 to C3, REF, C4 to C7,
dummy. It is drawn by `layout/ganrz_array.tcl` from the PDK's device generators, is DRC clean
(KLayout and Magic) and matches its schematic in LVS. G enters at the middle and reaches every
position along a balanced tree on met4. OUTP, OUTN and CAL run as buses along the row, CAL on 4 um
of met4, and the VSS strap runs on met4 and met5. The drivers, gate network, comparator and logic
are not drawn.

![The drawn unit array, with three positions enlarged](ganrz_array.png)

## Integration

- Set the clock phase once, at typical, so that the switch pair crosses at the zero of the cell
  current, about 0.5 ns after the LO trough at G. With that phase held, the crossing lands 507 ps
  after the trough at tt, 548 ps at ss and 481 ps at ff (model bench), all inside the zero region,
  and a data edge within ±150 ps of it moves the charge per period by at most the edge figure above.
- Hold RST_N low until VDD is up, then release it. DONE rises about 2.7 us later. During
  calibration every cell but the one under test is steered onto OUTN, and the data are used only
  after DONE.
- The balun's centre tap at VDD supplies the cells' current.
- The data must come from a band-pass modulator with its noise notch at f_s/4, with dither as above.
- Drive LEVEL from the modulator and choose the mode with SHAPE, which is meant to be static: set it
  with RST_N and leave it. SHAPE high gives band-pass mismatch shaping, whose in-band figures do not
  depend on the trim. SHAPE low gives the thermometer data of the specification, the mode of the
  specification's rows, where the trim sets the SFDR. The calibration runs the same way in both
  modes. If SHAPE is changed while running, the shaping starts from its cleared state at the sample
  where SHAPE rises, and the sample where it falls still follows the shaped selection before the
  state clears and thermometer data follow.

## Not met or not built

| Item | Figure | Reason |
| --- | --- | --- |
| Stretch SFDR, 66 dBc | 65.96 dBc at ff sample 2, 67.94 dBc and up elsewhere | the trimmed cells' third harmonic on the thermometer path |
| Model bench run time, 2 min a sample | 11.5 to 16.2 min a sample (CI run of 2026-12-21, 4b6c458) | the settled image run and the three edge runs take no coarser step without moving the image |
| Trim bench run time, 1.5 min a sample | 3.4 to 5.1 min a sample (same run) | the two charge transients at a 50 ps cap |
| System bench run time, 12 min a corner; whole-circuit restart, 18 min | 32.6 to 36.0 min a corner; 41.9 min (same run) | the clock edges set the step count at trtol 1; device bypass moved a near-tie code |
| Flow bench run time, 2 min | 5.9 min (same run) | the flow's pin access takes about 150 s of CPU, and the larger top with the selector added about a minute |
| CI time, 30 min and 190 min of CPU | 86.8 min on eight cores, 425 min of CPU without the model fault (same run); 80.4 min and 383 min in the run before | the model, trim and system benches take four fifths of it; a two-core machine would run past the 120-minute stop |
| LO amplitude at four crossed corners | 0.338 to 0.450 V against 0.36 to 0.44 V | follows the poly termination's spread at fixed source power |
| Model fault in CI | runs with `make fault-model` only | its twelve model bench samples take 138 min of CPU; on a patched copy on 2026-12-21 it was caught only at ss sample 4, at 57.80 dBc against 58 |

Not built: the drivers, gate network, comparator and logic layout; background recalibration while
transmitting. Thermal noise is an estimate from `.noise`.
