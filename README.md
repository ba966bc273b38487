# Ganrz

Ganrz is a return-to-zero RF DAC core for a sub-GHz transmitter on SKY130. Eight unary nfet_01v8
current cells have their gates driven by a 500 MHz sine, so every cell's current is a train of
pulses that returns to zero once per period. The 250 MS/s thermometer data steer each cell between
OUTP and OUTN, and every data edge lands in a zero of the current, so a 62.5 MHz input comes out at
the 437.5 MHz image. At reset a calibration FSM trims each cell against a reference cell, which
lets the sources stay small and uncascoded at 1.8 V. The unit array is drawn as one row by a Magic
script and simulated from its extraction. The drivers, gate network and comparator are schematics.
A Python model with the band-pass modulator that feeds the core, whose parameters come from
transistor runs at each corner and mismatch sample, gives the SNDR and SFDR at the image.
A small front-end block, `ganrz_select`, turns the modulator's level into the cells' data, either as
the thermometer code of the specification (SHAPE low) or with band-pass mismatch shaping (SHAPE
high), which moves every cell's charge error out of the band so that no in-band figure depends on
the trim.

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
  RST_N ----------+--> ganrz_cal (FSM, Icarus via d_cosim) --+              |
                        ^                                                   |
                        +---------------------- COMP ----------------------+
```

![The drawn unit array, dummy, C0 to C3, REF, C4 to C7 and dummy, with three positions enlarged below](doc/ganrz_array.png)

## Results

The figures come from the third CI run of 2026-12-21, at commit 4b6c458 with the element selector (`.ci/run` on a
clean clone, `signoff run` on `signoff/ganrz.toml` and `signoff/ganrz_array.toml`). Every analog figure is the same as in the
run before it at eafb810. The unit array is extracted from its layout
(capacitance only) in every bench that holds it. The drivers, gate network and comparator are
schematics. The worst corner is named, and the trim bench runs 8 mismatch samples a corner.

| Row | Limit | Figure | Source |
| --- | --- | --- | --- |
| charge_match | at most 1 % | 0.399 % (ff); tt 0.338 %, ss 0.391 %; untrimmed up to 1.189 % | trim bench, extracted array |
| cal_time | at most 3 us | 2.697 us at tt, ss and ff | system bench, extracted array, FSM codes within 1 LSB of the DC search |
| edge | at most 0.2 % | 0.030 % (ss); tt 0.010 %, ff 0.015 % | edge bench, extracted array |
| zout | at least 10 kohm | 109.8 kohm (ss, 85 C) | zout bench, extracted array (both configurations) |
| image_typ | at least -16 dBm | -12.62 dBm (tt) | system bench, extracted array |
| image | at least -19 dBm | -14.05 dBm (ff); ss -11.38 dBm | system bench, extracted array |
| power | at most 10 mW | 7.57 mW (tt); after calibration the logic adds 0.476 mW with thermometer data and 0.831 mW with shaping, and 2.14 mW while calibrating (flow estimates) | system bench, extracted array; flow bench |
| mirror_stability | at least 60 deg | 70.9 deg (tt); ss 72.6, ff 71.1 | mirror bench, extracted array as load |
| DRC, LVS | clean, match | 0 errors (KLayout and Magic), LVS match | ganrz_array configuration, drawn array |
| sndr | at least 50 dB | 55.61 dB (ff); tt 55.92, ss 55.77; untrimmed down to 53.95 | model bench, 4 samples a corner, parameters from the extracted array |
| sfdr | at least 58 dBc | 65.96 dBc (ff); tt 71.23, ss 67.94; untrimmed down to 58.24 | model bench, as above |
| sndr_stretch | 55 dB | met at every sample: 55.61 dB (ff sample 2) | model bench (stretch rows gate nothing) |
| sfdr_stretch | 66 dBc | missed at ff sample 2 by 0.04 dB (65.96 dBc, the trimmed cells' third harmonic); 67.94 dBc and up elsewhere | model bench |
| image_match | at most 0.5 dB | 0.137 dB (ff); tt 0.120, ss 0.104 | model bench: model against a transistor run with the extracted array |
| logic_bench | 0 failures | 0 | logic bench in Icarus: the sequencer, with a reset in the middle of the search and one after DONE, and the selector against the model's selection on 9603 recorded clocks |
| logic_slack | at least 0 ns | 0.038 ns (setup, slow); hold 0.054 ns (fast) | flow bench, routed ganrz_digital (sequencer and selector) at ss_n40C_1v60 and ff_n40C_1v95, 5 % derate |
| logic_routing | 0 | 0 | flow bench |
| sndr_shaped, sndr_shaped_untrimmed | at least 55 dB (project) | 56.055 dB (ff sample 4, untrimmed); every sample 56.055 to 56.061 dB | model bench with band-pass mismatch shaping, 4 samples a corner |
| sfdr_shaped, sfdr_shaped_untrimmed | at least 66 dBc (project) | 74.25 dBc (ss sample 2, untrimmed); every sample 74.25 to 74.31 dBc | model bench, as above |

The two data modes, from the same model bench runs (worst of the four samples at each corner, trimmed
and untrimmed cells):

| Mode | Corner | SNDR, trimmed | SNDR, untrimmed | SFDR, trimmed | SFDR, untrimmed |
| --- | --- | --- | --- | --- | --- |
| thermometer (SHAPE low) | tt | 55.92 dB | 54.26 dB | 71.23 dBc | 59.11 dBc |
| thermometer (SHAPE low) | ss | 55.77 dB | 53.95 dB | 67.94 dBc | 58.24 dBc |
| thermometer (SHAPE low) | ff | 55.61 dB | 54.29 dB | 65.96 dBc | 59.19 dBc |
| shaped (SHAPE high) | tt | 56.06 dB | 56.06 dB | 74.27 dBc | 74.26 dBc |
| shaped (SHAPE high) | ss | 56.06 dB | 56.06 dB | 74.27 dBc | 74.25 dBc |
| shaped (SHAPE high) | ff | 56.06 dB | 56.06 dB | 74.27 dBc | 74.26 dBc |

SHAPE is static: set it with RST_N and leave it. With shaping the worst line is the modulator's own,
so the figures do not depend on the trim, at the cost of about 1.4 more cell toggles a sample and
about 0.47 mW more in the drivers and the logic (estimates, 8.57 against 8.10 mW for the core). The trim serves the thermometer path, where the specification's
rows and the model's planted fault stay.

The project's own rows are met at every corner in the same run: the park loop's phase margin
(75.6 deg at ff, at least 60), the gate network (LO amplitude at G 0.374 to 0.394 V, zero region
386 ps and up, park level +0.17 to +1.83 % of the crest overdrive), the restart, comparator and
driver rows. In the whole-circuit restart (tt), a reset while cell 3 is searched, the second
calibration found the same codes as the DC search and took 2.697 us.

Four planted faults were caught in this run: the mirror's bypass capacitor typo by
mirror_stability, the layout's short trim bit by LVS, the sequencer's reversed comparator sense
by logic_bench, and the selector's step phase taken from the sample's parity by logic_bench. The
model fault, the mirror's output pfet at a tenth of its width (every code 0), runs
only at a release, because its twelve model bench samples would add about 138 minutes of CPU. It was
checked on a patched copy as the run at eafb810 finished (signoff sim of the model bench, twelve
samples) and was caught by sfdr only at ss sample 4, at 57.80 dBc, with 0.2 dB to spare. The
model's thermometer path is bit-identical with the selector in, so that figure should hold, but the
fault was not run again. In a
48-sample mismatch run of the trim bench on the extracted array (outside CI, 2026-12-20, design
notes) the worst trimmed cell was 0.469 % (tt), 0.489 % (ss) and 0.462 % (ff). The crossed corners
are in the design notes too. The last lines of the two configurations were

    SIGNOFF PASS ganrz: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS ganrz_array: 6 passed; not applicable: lef, rebuilt, goals

The run took 86.8 minutes (5208 s) on eight cores with 425 minutes of CPU, against the 30-minute aim
and the budget of 190 minutes of CPU with every fault (80.4 minutes and 383 minutes in the run before
it, on a less loaded machine). The benches without mismatch run on the array with its parallel
fingers merged, and the trim search does not reload the circuit. The model bench (11 to 16 minutes a
sample, of which the model itself takes about 21 s with both modes), the trim bench (3 to 5 minutes)
and the system bench (33 to 36 minutes a corner) take most of the CPU, and the whole-circuit restart
(42 minutes) starts behind the locked rows' runs and sets the run's length. These run times, the CI
time, the SFDR stretch row on the thermometer path and the model fault's place outside CI stand on
the pending list, and each bench's time is in the design notes. The datasheet is in
`doc/datasheet.md`.

## Use

Two commands set up a fresh machine and run everything from source:

    make test        # Python venv with numpy, scipy and matplotlib, then the model and measurement tests
    make signoff     # builds the FSM and the layout, then signoff run on both configurations

The project needs ngspice 45 with d_cosim and Icarus Verilog support, Icarus Verilog, Magic, Netgen
and KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow), the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command of this workplace.
Only a final line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that everything
that failed is on the list in `signoff/pending`. CI (`.ci/run`) runs both commands and prints that
list. Longer runs are make targets outside CI: `make mismatch` (the trim bench with 48 samples a
corner, statistics into the design notes), `make crossed` (the crossed corners), `make dither` (the
model's SNDR and SFDR against the dither), `make plots RUN=build/signoff/ganrz` (the datasheet's plots
from a sign-off run), `make runtime RUN=build/signoff/ganrz` (each bench's time a run, from a sign-off
run's folders) and `make layout-plot` (the picture above, from the built GDS).

| Folder | Contents |
| --- | --- |
| blocks/ | one SPICE subcircuit a block: cell, array, drivers, gate network, comparator, logic, core |
| layout/ | the array's Magic script and the plot script |
| rtl/ | the calibration FSM, its d_cosim wrapper, the element selector and the digital top |
| benches/ | ngspice decks and the Python command benches |
| ganrz/ | the model with its modulator, the dither sweep, the datasheet plots, and measurement code (spectrum, worst-cell picker) |
| flow/ | the logic's configuration for the stock OpenROAD flow, its constraints and timing script |
| tests/ | tests of the measurement code, written cases and planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| corners/ | the crossed-corner configuration, kept out of CI |
| doc/ | datasheet, design notes, the design review table and the plots |
