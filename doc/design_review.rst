Design review
=============

The plan was reviewed before any circuit was designed, and again later from the specification and
the plan alone. Each fault below was shown with a failing case, and the last column names the test
or run in this project that shows whether the fix holds, or says that its bench is not built yet.
The figures in the failing cases and fixes are the reviews' own hand estimates from the plan, not
simulation results; figures measured on the schematic or the extracted array are in the README and the design notes,
named by bench and corner.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The first image estimate lost a factor of one half in the differential drive: 1.73 mA of
       image current into a 50 ohm differential balun is -17.3 dBm, not -12.5 dBm.
     - serious
     - Balun of 100 ohm differential into 50 ohm, 1.7 mA crest: -13.2 dBm ideal.
     - ``system`` bench, rows image_typ, image and power.
   * - 2
     - Releasing the park in two steps leaves G up to 370 mV above its DC level, so the cells carry
       up to 38 % more charge when DONE rises.
     - serious
     - Twelve unpark steps bring G back to V_DC through the low-impedance path with the pad still
       shunted; DONE follows.
     - ``system`` bench prints gate_error_mv at DONE; ``gatenet`` bench prints unpark_error_mv.
   * - 3
     - A pad terminated to ground swings to -0.63 V, turns the off shunt on and forward-biases
       junctions, clipping the troughs.
     - serious
     - Pad terminated to a decoupled VTERM near 0.9 V, LO DC-blocked on the board.
     - ``gatenet`` bench, pad_min_v and lo_amp_v at ss and ff.
   * - 4
     - In calibration only two cells draw current from the source rail, in transmit all eight, so
       the rail drop differs by about 1 % of charge between end and inner cells.
     - serious
     - In park every other cell conducts into OUTN, so the rail carries transmit current.
     - ``trim`` bench (row charge_match) on the extracted array, which has no rail resistance; the
       drawn rail's drop and what it leaves after trim are computed by hand in the design notes
       (finding 17).
   * - 5
     - A 3 um long trim unit lags the 500 MHz gate by about 190 ps, which the quasi-static models
       cannot show.
     - serious
     - Trim units of 0.42 x 1 um, so W/L of M1 near 100.
     - Trim weights simulated at the crest and at 0.2 V overdrive (design notes); ``edge`` bench.
   * - 6
     - Trimming at the crest leaves 0.55 dV_T/A, and a park level from a fixed replica sits 25 %
       above the real crest at ff.
     - serious
     - sigma(V_T) of M1 near 0.75 mV; the park level is sampled from G's own crest.
     - ``trim`` bench, 8 samples a corner; ``gatenet`` bench prints park_error_pct.
   * - 7
     - A plain pfet diode at crest current needs 1.35 V at ss, leaving N1 at 0.27 V, so cells are
       trimmed in triode.
     - serious
     - The mirror input is diode-connected through a level shift; its loop gets a stability row.
     - ``mirror`` bench (row mirror_stability); ``trim`` bench prints N1 at every step.
   * - 8
     - Without dither the modulator idle-tones: 47.7 dB SNDR at band centre, -57.5 dBc near the
       band edges.
     - serious
     - Seeded in-loop dither (0.3 LSB, chosen from the dither sweep); rows judged at the worst of a
       sweep of 13 tone offsets across the band, the centre included, at two phases.
     - ``model`` bench (rows sndr and sfdr, 4 samples a corner); ``tests/test_model.py`` (the NTF's
       notch at f_s/4 and the in-band noise of an ideal nine-level quantiser); ``make dither``.
   * - 9
     - A switch sized for N1 at ss puts 63 fF of C_GS alone on N1.
     - minor
     - C(N1) budget of 130 fF with g_m r_o of M2 at least 8.
     - ``zout`` bench (row zout).
   * - 10
     - The whole-circuit transient may take 15 to 45 minutes a corner.
     - minor
     - Run-time budget of 15 minutes a corner on one thread, measured before CI.
     - Run times in the design notes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - No row checks the codes that the transistor calibration finds. An inverted comparator output
       drives every search to code 0 or 31 while DONE still comes on time.
     - serious
     - Offset devices beside the cells stand in for a seeded mismatch in the system bench, which
       first runs the DC search on the same circuit and prints cal_time_us only when the FSM's eight
       codes agree with it within one LSB.
     - ``system`` bench, code_error_lsb and row cal_time.
   * - 12
     - Rows that the specification sets on the extracted array are judged on schematics, and no
       configuration asks for DRC or LVS.
     - serious
     - A configuration of kind analog for ganrz_array, with DRC, LVS and the trim, edge and zout
       benches on its extraction.
     - ``signoff/ganrz_array.toml`` (kind analog): DRC, LVS and zout on the extraction, and the
       layout fault. In the models configuration the array's layout key puts the extraction under
       the trim, edge, zout, system and restart benches.
   * - 13
     - A reset during the search leaves C_C charged by the park, so the next crest sample reads up
       to 0.4 V high.
     - serious
     - Every calibration starts with twelve restore steps (pad shunted, R_B bypassed, hold cleared).
       The calibration takes 84 steps, 2.69 us.
     - ``rtl/ganrz_cal.sv`` restore phase; ``restart`` bench (project row restart_park_level) drives
       the gate network through a park, a reset eight steps into the search and the restart's
       restore, sample and park, and judges the second park level against the crest taken at rest.
       The ``logic`` bench resets the sequencer in the middle of the search at a seeded clock and
       checks that the restart begins with the restore phase and finds the right codes again (row
       logic_bench). The ``system_restart`` bench resets the whole core on transistors while cell 3
       is searched, with G parked, and judges the second calibration's codes and time (project rows
       restart_codes and restart_cal_time, at tt).

Review of the first circuit and the layout plan
-----------------------------------------------

Findings 14 to 17 come from the review of the layout plan and the model bench. Findings 18 to 20
were found by reading the first circuit's netlists, benches and CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - CAL drawn as a minimum met1 line drops about 32 mV a pitch at the 1.8 mA of the cell under
       test, so N1 in park differs from cell to cell and each cell is trimmed at its own N1.
     - serious
     - CAL runs on 4 um met4 along the row: 2.0 mV worst difference between cells (2.4 mV at the
       high resistance corner), against 5 mV.
     - Hand calculation in the design notes (Unit array layout); the ``trim`` bench prints N1 of the
       cell under test at every step.
   * - 15
     - The extracted array has several times the schematic's device instances, so the long benches
       may pass their time limit and CI its 30 minutes.
     - serious
     - Extracted trim and system benches measured at tt; ``minutes`` set on the long benches. The
       30-minute aim is still missed (finding 20).
     - Run times and CI time in the design notes (Run time).
   * - 16
     - The image comparison is not like for like: a model without the balun misses by about 0.8 dB,
       G's mean is still settling in a short transient (about 0.5 dB low), and a window that is not
       whole 16 ns periods leaks the 562.5 MHz line into the image by about 0.3 dB.
     - serious
     - The model's output goes through the balun's transfer from an AC run of the same balun with
       the array as load, at the same corner. The transient is measured from three time constants of
       G onward (tau from G's admittance), over two whole 16 ns periods, with G's mean within 1 mV of
       VR (printed; otherwise no figure). The charges are scaled to the settled run's tap current.
     - ``model`` bench, row image_match (4 samples a corner).
   * - 17
     - In park the reference conducts too, and the extraction has no resistance, so moving to it
       removes the rail's share of the spread with no change in the design.
     - minor
     - Rail on met5 and met4, port at the reference: 0.39 mV end against middle in park and in
       transmit (0.48 mV at the high corner), same profile in both, about 0.05 % of charge left
       after trim. No gain is credited to the extraction.
     - Hand calculation in the design notes (Unit array layout).
   * - 18
     - The trim removed only half of the spread (worst trimmed cell 0.668 % at ss against 0.68 to
       1.24 % untrimmed). Trim bits written with ``m`` share one mismatch draw, so bit 4 alone
       carried about 0.8 LSB of weight error.
     - serious
     - Every trim bit is one multi-finger device in the schematic and a row of separate unit
       fingers in the layout. The trim bench prints each cell's crest error beside its charge error,
       which splits the residual into the LSB step, M2 against M4, and crest-to-charge tracking.
     - ``trim`` bench (row charge_match, 8 samples a corner, extracted); ``make mismatch``
       (48 samples a corner, extracted), in the design notes.
   * - 19
     - The park hold (the OTA driving G against the crest follower) is a feedback loop with no
       stability row. At first it had 54 to 59 degrees of margin.
     - serious
     - OTA output stage at twice the pair current. A small poly resistor in the loop lets the bench
       open it.
     - ``parkloop`` bench, project row park_stability (at least 60 degrees) at every corner.
   * - 20
     - The system bench ran 24 minutes a corner in CI against a 15-minute budget, before the
       extraction added its devices.
     - serious
     - Measured on the extraction: 37 to 45 min a corner. The gate network benches cap their step at
       50 ps instead of 20 ps; ``minutes`` is 90 on the system bench. The system bench, which runs
       without mismatch, now merges the extraction's parallel fingers (759 into 150 devices, same
       codes and figures) and took 13.5 to 15 min a corner in CI, inside its budget. The 30-minute
       aim is still missed: CI took 48 min.
     - Run times and CI time in the design notes (Run time); pending list.

Review of the headroom and run-time changes
-------------------------------------------

Findings 21 to 27 come from the review of the modulator dither, the calibration logic's power and
the run-time budgets, after the first complete sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - The fed-back error carries the dither, so the quantiser sees u + d[n] + d[n-2] + q[n-2].
       For d = r[n] + r[n-2] the nine levels hold every sample only up to a = 0.29, and the SFDR
       first quoted for shaped dither needed a = 0.35 to 0.4, where samples clip.
     - serious
     - The modulator counts the samples whose wanted level falls outside 0 to 8. Rare clips are
       allowed where the sweep shows their gain: r[n] + r[n-2] at 0.35 LSB clips about one sample
       in 50,000 at -3 dBFS and gives 73.9 dBc against 67.8 dBc without a clip (ideal cells).
     - ``model`` bench prints clipped_samples in every sample; model test of the clip counter (zero
       at -6 dBFS, not zero at 0 dBFS); ``make dither`` shows the count for every setting.
   * - 22
     - G's mean moves a few millivolts when the LO starts and settles with R_B·(C_C + C_G), whatever
       the start. A bypass released while the LO runs leaves up to tens of millivolts on G, so
       dropping the model bench's settled image run and charge scale would add about 0.2 dB to
       image_match.
     - serious
     - The model bench keeps its settled image run and its charge scale. The datasheet says what
       image_match compares.
     - ``model`` bench, row image_match at every corner and sample; datasheet, Spectral
       performance.
   * - 23
     - At the first budgets the spec check and the model fault came to about 197 minutes of CPU,
       and the fault phase alone kept CI from its 30 minutes on eight cores.
     - serious
     - Budgets a bench that add up to at most 190 minutes of CPU with every planted fault. The
       plain decks run on the array with merged fingers, the trim search no longer reloads the
       circuit, and the model step is vectorised, each kept only where a before-and-after table
       shows every figure moving by less than a tenth of its margin.
     - Not met: CI's CPU, the trim, model and system benches' times and the model fault's place
       outside CI stand on the pending list, with each bench's time in the CI run and the
       before-and-after tables in the design notes (Run time).
   * - 24
     - The SNDR budget's terms added up to 54.6 dB, not the 55 dB stretch row.
     - minor
     - Quantisation with shaped dither at least 55.9 dB, everything else together at least 65 dB.
     - ``model`` bench, row sndr_stretch; model test that the ideal modulator's worst SNDR lies
       within 1.5 dB of the 56.5 dB ceiling.
   * - 25
     - A -66 dBc mismatch line in the bin of a -69 dBc modulator line gives -61.4 dBc.
     - minor
     - Trimmed mismatch harmonics below -72 dBc. Not met on the thermometer path: the trimmed
       cells' third harmonic reaches -66 dBc at the worst mismatch sample (design notes, Model).
     - ``model`` bench, rows sfdr and sfdr_stretch with the untrimmed figures beside them; the
       limiting line of each sample below 66 dBc in the design notes.
   * - 26
     - Idle logic power. The flow's power report gives a gated clock its full activity, so it
       would still read about 1.7 mW idle (1.77 mW on the gated netlist with a global activity),
       and the logic draws no current in ngspice, so the transistor power row cannot hold it.
     - minor
     - The sequencer's clock is gated off on DONE by the kit's clock-gating cell. The flow bench
       holds the gate's enable low and propagates activities, so the gated clock has none, and
       prints the idle power as an estimate beside the running power. The power row covers the
       transistor circuits and the logic is quoted beside it.
     - ``flow`` bench, power_idle_estimate_mw and power_running_mw (it fails unless only the reset
       synchroniser's clock pins switch); ``logic`` bench, outputs held and gated clock stopped
       after DONE; datasheet power table.
   * - 27
     - Three R_B·C_C time constants are only about two of G's real time constant
       R_B·(C_C + C_G).
     - minor
     - The criterion is G's mean within 1 mV of VR, about three real time constants.
     - ``model`` bench prints G's mean against VR and gives no image error beyond 1 mV.

Review of the selection mode
----------------------------

Findings 28 to 34 come from the review of the element selection mode, after the first complete
sign-off. The reviewer checked the pointer algorithm in Python and the timing against the PDK's
ss_n40C_1v60 Liberty by hand; no circuit was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 28
     - Model and RTL not linked. The first figures for the mode came from a sort-based shaper, and a
       phase taken from the sample's parity turns each path into data-weighted averaging, which
       shapes by 1 - z^-2 and peaks at f_s/4.
     - serious
     - Each path toggles its own phase; the model's selection is bit-exact with the RTL and the
       figures come from the pointer algorithm.
     - ``logic`` bench: the selector's testbench compares D[7:0] with the model's selection on every
       clock of five recorded sequences (9603 clocks: a tone, random levels, runs of 0 and 8, resets
       in the middle of a run, SHAPE toggled), checks exactly L cells on and every cell's alternating
       partial sums within ±7/8. The planted fault select_phase_parity is caught (compare on 3257
       clocks, partial sums on 8621). Unit tests: the recordings regenerate from the model, the
       closed form equals the step form, and each cell's usage error has its notch at f_s/4
       (about 26.5 dB, against +2.5 to +3 dB for the parity variant).
   * - 29
     - Timing. Pointer flop, rotator, complement, path and mode muxes came to 3.6 to 4.1 ns at the
       slow corner against 3.5 ns.
     - serious
     - Planned: a bit-reversed word ahead of the rotator, swapped path registers, SHAPE low holding
       the state at zero. That selector still missed by 0.247 ns in the flow, on its pointer adder.
       Built: the pointer held complemented on odd steps so the phase leaves the adder, each cell's
       place compared with the level, no mode mux, and no full-adder extraction in the flow.
     - ``flow`` bench, logic_slack with the selector in: 0.038 ns setup at ss_n40C_1v60 and 0.054 ns
       hold at ff_n40C_1v95 (CI run of 2026-12-21 at 4b6c458; the attempts are in the design
       notes, Element selection).
   * - 30
     - Reset. With only the pointers reset, the phases start unknown in Icarus and D is unknown on
       every clock with SHAPE high.
     - serious
     - The reset clears both pointers, both phases and D. The swapped register pair leaves no
       separate path bit.
     - ``logic`` bench, the selector's reset sequence run first from power-up with SHAPE high: D is 0
       in reset and never unknown. A scratch copy without the phase resets failed it.
   * - 31
     - Misquoted thermometer figures: 70.6 dBc at every other sample, where the runs give 66.1 dBc at
       ss sample 4 and 68.6 to 70.7 dBc elsewhere.
     - minor
     - Figures restated from the runs, with the trimmed cells' harmonics named as the limit on the
       thermometer path.
     - ``model`` bench, sfdr and sfdr_stretch; the limiting line at ff sample 2 in the design notes
       (Element selection, In the model).
   * - 32
     - The trim out of the band. Shaped mismatch lies 40 to 54 dB below the modulator's noise, so the
       trim does not keep the out-of-band spectrum low, and no figure of the mode depends on it.
     - minor
     - The trim serves the thermometer path, where the locked rows and the model's planted fault
       stay.
     - ``model`` bench, sndr_shaped, sfdr_shaped and their untrimmed rows, at every corner and sample:
       56.06 dB and 74.25 to 74.31 dBc trimmed or untrimmed (CI run at 4b6c458);
       datasheet spectrum over ±20 MHz in both modes.
   * - 33
     - Logic power. About 17 ungated selector flip-flops draw roughly 0.3 mW and the drivers' extra
       switching about 0.35 mW.
     - minor
     - The selector runs on the ungated clock and its power is quoted beside the power row.
     - ``flow`` bench, the selector's power: 0.449 mW with thermometer data and 0.804 mW with shaping
       (estimates, tt), more than the 0.3 mW expected. The drivers' extra switching is 0.12 mW
       between the modes (347 fJ a toggle). The core comes to about 8.10 and 8.57 mW against 10 mW
       (datasheet, Digital logic).
   * - 34
     - Run time. The mode's sweep adds to every model bench sample while the CPU budget is at its cap.
     - minor
     - A few seconds a sample.
     - ``model`` bench's part times: about 6.5 s more a sample (14.7 s to 21 to 22 s for the model
       part at tt sample 1). The model bench as a whole stays far over its budget (pending list).
