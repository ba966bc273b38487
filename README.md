# Ganrz

Ganrz is a return-to-zero RF DAC core for a sub-GHz transmitter on SKY130. Eight unary nfet_01v8
current cells have their gates driven by a 500 MHz sine, so every cell's current is a train of
pulses that returns to zero once per period. The 250 MS/s thermometer data steer each cell between
OUTP and OUTN, and every data edge lands in a zero of the current, so a 62.5 MHz input comes out at
the 437.5 MHz image. At reset a calibration FSM trims each cell against a reference cell, which
lets the sources stay small and uncascoded at 1.8 V. The unit array is drawn as one row by a Magic
script and simulated from its extraction. The drivers, gate network and comparator are schematics.

```
                 +------------------+   G    +-------------------------------+  OUTP  +-------+
  LO  ---------->|  ganrz_gatenet   |------->|  ganrz_array                  |------->|       |
  (500 MHz)      |  C_C, R_B,       |        |  dummy C0 C1 C2 C3 REF C4 ..  |  OUTN  | balun |--> 50 ohm
                 |  replica, park   |        |  C7 dummy, 5-bit trim a cell  |------->|       |
                 +------------------+        +-------------------------------+        +-------+
                        ^ park controls         ^ SWP/SWN    ^ TRIM, SEL    | CAL, CALREF
  CLK (250 MHz) --+     |                       |            |              v
  D[7:0] ---------+-----|------------> ganrz_drivers         |       ganrz_comparator
                  |     |                                    |       (pfet mirror, StrongARM)
  RST_N ----------+--> ganrz_cal (FSM, Icarus via d_cosim) --+              |
                        ^                                                   |
                        +---------------------- COMP ----------------------+
```

![The drawn unit array, dummy, C0 to C3, REF, C4 to C7 and dummy, with three positions enlarged below](doc/ganrz_array.png)

## Results

The figures come from the CI run of 2026-12-20 (`.ci/run` on a clean clone, `signoff run` on
`signoff/ganrz.toml` and `signoff/ganrz_array.toml`). The unit array is extracted from its layout
(capacitance only) in every bench that holds it. The drivers, gate network and comparator are
schematics. The worst corner is named, and the trim bench runs 8 mismatch samples a corner.

| Row | Limit | Figure | Source |
| --- | --- | --- | --- |
| charge_match | at most 1 % | 0.399 % (ff); tt 0.346 %, ss 0.382 %; untrimmed up to 1.178 % | trim bench, extracted array |
| cal_time | at most 3 us | 2.697 us at tt, ss and ff | system bench, extracted array, FSM codes within 1 LSB of the DC search |
| edge | at most 0.2 % | 0.030 % (ss); tt 0.007 %, ff 0.017 % | edge bench, extracted array |
| zout | at least 10 kohm | 109.8 kohm (ss, 85 C) | zout bench, extracted array (both configurations) |
| image_typ | at least -16 dBm | -12.62 dBm (tt) | system bench, extracted array |
| image | at least -19 dBm | -14.05 dBm (ff); ss -11.38 dBm | system bench, extracted array |
| power | at most 10 mW | 7.56 mW (tt) | system bench, extracted array |
| mirror_stability | at least 60 deg | 70.9 deg (tt); ss 72.6, ff 71.1 | mirror bench, extracted array as load |
| DRC, LVS | clean, match | 0 errors (KLayout and Magic), LVS match | ganrz_array configuration, drawn array |
| sndr, sfdr, image_match | | not measured | model bench not built yet (pending list) |
| logic_bench, logic_slack, logic_routing | | not measured | logic bench and flow not built yet (pending list) |

The project's own rows are met at every corner in the same run: the park loop's phase margin
(75.6 deg at ff, at least 60), the gate network (LO amplitude at G 0.374 to 0.394 V, zero region
386 ps and up, park level +0.17 to +1.83 % of the crest overdrive), the restart, comparator and
driver rows. In a 48-sample mismatch run of the trim bench on the extracted array (outside CI, design
notes) the worst trimmed cell was 0.469 % (tt), 0.489 % (ss) and 0.462 % (ff). The crossed corners
are in the design notes too. The last lines of the two configurations were

    SIGNOFF OPEN ganrz (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS ganrz_array: 6 passed; not applicable: lef, rebuilt, goals

The run took 64 minutes against the 30-minute aim, which stands on the pending list with the system
bench's run time.

## Use

Two commands set up a fresh machine and run everything from source:

    make test        # Python venv with numpy and scipy, then the measurement tests
    make signoff     # builds the FSM and the layout, then signoff run on both configurations

The project needs ngspice 45 with d_cosim and Icarus Verilog support, Icarus Verilog, Magic, Netgen
and KLayout, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace.
Only a final line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that everything
that failed is on the list in `signoff/pending`. CI (`.ci/run`) runs both commands and prints that
list. Longer runs are make targets outside CI: `make mismatch` (the trim bench with 48 samples a
corner, statistics into the design notes), `make crossed` (the crossed corners) and `make
layout-plot` (the picture above, from the built GDS).

| Folder | Contents |
| --- | --- |
| blocks/ | one SPICE subcircuit a block: cell, array, drivers, gate network, comparator, logic, core |
| layout/ | the array's Magic script and the plot script |
| rtl/ | the calibration FSM and its d_cosim wrapper |
| benches/ | ngspice decks and the Python command benches |
| ganrz/ | measurement code: spectrum and worst-cell picker |
| tests/ | tests of the measurement code, written cases and planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| corners/ | the crossed-corner configuration, kept out of CI |
| doc/ | design notes, the design review table and the layout picture |
