# Shared-rail voltage reference (IHP SG13G2)

An always-on, production-trimmed voltage reference for an SG13G2 automotive controller. It runs from the 3.3 V rail (2.97 to 3.63 V) over -40 to 125 C, before any regulator is up, and gives VREF = 0.890 V (the chosen VREF) after a 5-bit trim. The core is an op-amp-less MOS bandgap with no bipolar device, after the circuit of "A Bandgap Voltage Reference With Only MOS Transistors" (Section III). It is trimmed once on chip: the trim logic runs a successive-approximation search with an hv StrongARM comparator against a voltage that the tester drives through a pad. In the field the code is loaded from pins and held by hv level shifters.

```
  VDD (3.3 V) ─┬────────────┬────────────────────────┬──────────────────┐
               │            │ PG, NG                 │ PG               │
         ┌─────┴─────┐ ┌────┴──────┐  LTOP   ┌───────┴──────┐    ┌──────┴───────┐
         │ startup   ├─┤ core      ├────────▶│ ladder       │    │ comparator   │◀── VTEST (pad)
         │           │ │ M1..M8 R1 │◀────────┤ R2, 63 taps, ├───▶│ preamp and   │
         └─────┬─────┘ └───────────┘  LBOT   │ 6-level tree │VREF│ StrongARM    │
          POR  │ READY                       └───────▲──────┘    └──▲───────┬───┘
         ┌─────┴────────────────────────┐  SEL/SELB  │ CLK,EN,CAL,OFS│       │ CMP (1.2 V)
         │ level shifters x16, preset   ├────────────┘───────────────┘       │
         │ by POR to code 16, CAL off,  │                                    │
         │ offset code 64               │                                    │
         └─────▲────────────────────────┘                                    │
               │ SET/CLR (1.2 V)                                             │
         ┌─────┴─────────────────────────────────────────────────────────────┴───┐
         │ vref_trim: SystemVerilog on sg13g2_stdcell, VDDL (1.2 V)               │
         └─────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below is from one run of `.ci/run` (which calls the README's test command, `make test`) on a clean clone of commit e583cfa with HOME empty, on 2026-12-26 (`build/signoff/*/spec/values.csv` of that run), with nothing else running on the machine. It ended `256 passed, 0 failed` and SIGNOFF PASS for all three configurations, in 21 min 59 s of wall time and 157.8 CPU-minutes (user and system time of `/usr/bin/time -v` around `.ci/run`) on 8 cores, and its longest single runs took 244 s. The wall time is within the 25 minutes that this README allows; the CPU time is not within its 150 CPU-minutes, nor the longest run within its 240 s, so ci_time stays in `signoff/pending` (`doc/notes/signoff-time.md`). Two earlier clean-clone runs gave the same figures: commit e11edf7 (without the `model_fit` bench) in 24 min 36 s and 162.5 CPU-minutes, and commit a13cf58 in 21 min 52 s and 157.1 CPU-minutes with no run over 235 s. The column "before" gives the same row in the clean-clone run of commit 556cd5d (49 min 28 s, 217 passed), at tt / slow_cold / fast_hot.

The core and the ladder are simulated from their extracted layouts (signoff's C-only extraction, with the coupling capacitance lumped to ground by `make extracted`), and the start-up, the level shifters and the comparator from their schematics. signoff labels such a mixed run "on the schematic". The ladder's wire resistance is in the ladder's own configuration (`signoff/vref_ladder.toml`, below). Corners: tt (3.3 V, 27 C), slow_cold (ss, 2.97 V, -40 C, resistors and capacitors wcs), fast_hot (ff, 3.63 V, 125 C, bcs). Mismatch rows are 20 fixed-seed samples at tt.

| row | limit | tt | slow_cold | fast_hot | before | status |
|---|---|---|---|---|---|---|
| trimmed_accuracy (%) | at most 3 | 1.008 | 0.647 | 1.295 | 1.008 / 0.648 / 1.295 | met |
| line_regulation (%) | at most 1 | 0.0074 | 0.0092 | 0.0071 | same | met |
| trim_step (%) | at most 0.6 | 0.440 | 0.416 | 0.431 | 0.440 / 0.418 / 0.431 | met |
| trim_monotonic (%) | at least 0 | 0.438 | 0.410 | 0.429 | 0.438 / 0.406 / 0.429 | met |
| trim_coverage (%) (27 C, 3.3 V) | at least 0 | 6.62 | 2.60 | 1.55 | same | met |
| trim_coverage_mismatch (%) | at least 0 | 5.75 to 7.00 | | | same | met |
| untrimmed_error (%) (27 C, 3.3 V), printed only | none | -0.17 | 4.41 | -4.87 | same | |
| untrimmed_deviation (%), printed only | none | 1.01 | 0.88 | 1.15 | same | |
| function_typical (%) | at most 1.5 | 0.202 (code 16) | | | 0.190 | met |
| search_accuracy (%) | at most 1.5 | 0.202 | 0.162 | 0.224 | 0.190 / 0.139 / 0.190 | met |
| search_accuracy_mismatch (%) | at most 1.5 | 0.154 to 0.232 | | | 0.014 to 0.230 | met |
| startup_settling (us) | at most 100 | 10.39 | 10.93 | 10.25 | 10.35 / 11.02 / 10.29 | met |
| quiescent_current (uA) | at most 30 | 14.74 | | | 14.74 | met |
| loop_gain_margin (dB) | at least 6 | 8.51 | 8.43 | 8.62 | same | met |
| psrr (dB), stretch | at least 40 | 69.8 | 68.2 | 70.0 | same | met |
| output_noise (uV rms), stretch | at most 50 | 68.7 | 65.4 | 73.9 | same | missed (pending) |
| model_agreement (mV) | at most 3 | 0.135 | 0.155 | 0.097 | 0.134 / 0.154 / 0.098 | met |
| logic_bench (failures of 181 cases) | at most 0 | 0 | | | 0 of 164 | met |
| logic_reset (unknown outputs) | at most 0 | 0 | | | 0 | met |
| flow_violations (routing and antenna) | at most 0 | 0 | | | 0 | met |
| flow_setup_slow, flow_setup_fast (ns) | at least 0 | 9.71, 9.88 | | | 9.71, 9.88 | met |
| flow_hold_slow, flow_hold_fast (ns) | at least 0 | 0.495, 0.145 | | | 0.502, 0.153 | met |
| flow_derate (%) | at least 5 | 5 | | | 5 | met |

The search figures moved because each search run now places VTEST 0.35 mV from the half tap nearest the chosen VREF instead of at 0.890 V, and because the comparator's calibration is centred and its latch tail reset (`doc/notes/search-nearest-code.md`, `doc/notes/calibration-mismatch.md`). The slow_cold step figures moved because the DC decks now converge each code to a reltol of 1e-6; at the default, points that left gmin stepping were accepted up to 0.56 mV off (`doc/notes/dc-bench-time.md`). The start-up settling times moved by up to 0.09 us with KLU, at the same final VREF. Every other figure of the DC and start-up benches is within 10 uV of VREF, or within its printed resolution, of the run before.

Rows of the project's own (`signoff/vref.toml`), from the same run and netlists:

| row | limit | tt | slow_cold | fast_hot | before | status |
|---|---|---|---|---|---|---|
| trimmed_accuracy_mismatch (%) | at most 3 | 0.96 to 1.15 | | | same | met |
| search_range_low, search_range_high (RANGE raised), now one bench each | at least 1 | 1, 1 | 1, 1 | 1, 1 | same | met |
| search_kick (mV) | at most 1 | 0.043 | 0.050 | 0.044 | 0.045 / 0.051 / 0.039 | met |
| search_residual (mV), read 5 ns before the last decision | at most 0.7 | -0.386 | -0.307 | -0.370 | -0.264 / -0.592 / -0.217, read 4 us after DONE | met |
| search_residual_mismatch (mV) | at most 0.7 | -0.478 to -0.231 | | | -1.894 to 0.024 | met |
| search_nearest (codes from the nearest) | at most 0 | 0 (code 16) | 0 (code 8) | 0 (code 27) | new | met |
| search_nearest_mismatch | at most 0 | 0 in 20 samples | | | new | met |
| brownout_loaded (%) | at most 0.1 | 0.0000 | 0.0001 | 0.0003 | 0.0002 / 0.0000 / 0.0000 | met |
| brownout_recovery (%), 40 us after VDD returns | at most 0.1 | 0.0006 | 0.0006 | 0.0012 | 0.0011 / 0.0003 / 0.0009, 106 us after | met |
| brownout_deep (%), now its own bench, 40 us after VDD returns | at most 0.1 | 0.0005 | 0.0006 | 0.0003 | 0.0019 / 0.0002 / 0.0009, 128 us after | met |
| brownout_deep_ready (READY fell) | at least 1 | 1 | 1 | 1 | same | met |
| iq_after_reset (uA), after a reset in a calibration, against a field load | at most 0.3 | 0.0002 | | | new | met |
| startup_final (%) | at most 1 | 0.0004 | 0.0000 | 0.0000 | same | met |
| startup_forced (%) | at most 1 | 0.0000 | 0.0000 | 0.0000 | same | met |
| startup_slow_ramp (%) | at most 1 | 0.0000 | 0.0000 | 0.0000 | same | met |
| trim_step_split (%), rhigh 1700, rsil 6.02 Ohm a square | at most 0.6 | 0.531 | 0.467 | 0.581 | 0.531 / 0.505 / 0.581 | met |
| trim_monotonic_split (%) | at least 0 | 0.520 | 0.465 | 0.561 | 0.520 / 0.427 / 0.561 | met |
| trim_step_mismatch (%) | at most 0.6 | 0.471 to 0.492 | | | same | met |
| trim_monotonic_mismatch (%) | at least 0 | 0.423 to 0.440 | | | same | met |
| trim_coverage_split (%), rhigh 1020, rsil 7.98 | at least 0 | 3.93 | | | same | met |
| trim_coverage_ss_bcs (%), ss with rhigh 1020, rsil 6.02 | at least 0 | | 0.56 | | same | met |
| trim_coverage_ff_wcs (%), ff with both sheets wcs | at least 0 | | | 0.62 | same | met |
| trim_coverage_ff_split (%), stretch, ff with rhigh 1020, rsil 7.98 | at least 0 | | | -1.60 | same | missed (pending) |
| headroom (mV), VDD 2.97 V | at least 100 | 153.5 | 120.9 | 123.7 | same | met |
| offset_trim_range_low, offset_trim_range_high (mV), from code 64 | at least 8 | 12.89, 12.69 | 13.92, 13.70 | 10.75, 10.58 | new | met |
| offset_trim_step (mV), largest | at most 0.25 | 0.201 | 0.217 | 0.168 | new | met |
| offset_trim_monotonic (mV), smallest step | at least 0 | 0.200 | 0.217 | 0.166 | new | met |
| rules_latchup, rules_wide_metal (violations in both drawn cells) | at most 0 | 0, 0 | | | same | met |
| model_trim_step (%), from the model over -40 to 125 C and 2.97 to 3.63 V | at most 0.6 | 0.443 | 0.442 | 0.439 | same | met |

The `search` bench also prints settle_done_us, the time from DONE until VREF last leaves 0.1% of its final value: 3.10 / 3.16 / 3.03 us at the corners and 3.10 to 3.15 us over the samples, the recovery from EN's kick on PG after DONE. The `brownout` bench prints settle_valid_us, the same from VALID after a field load: 0 / 0.08 / 0 us. The calibrated offset code was 63 / 63 / 59 at the corners and 40 to 90 over the samples. The `noise` bench prints the noise that each decision of a search carries (`band_noise_mv`, VREF's noise weighted by the preamplifier's output pole at 1.9 MHz): 0.129 / 0.117 / 0.143 mV rms. A negative residual means that the search landed within half the local step of VTEST; with VTEST 0.35 mV from a half tap a correct search reads near -0.35 mV and a search one code off near +0.35 mV, which the nearest-code rows catch.

The drawn blocks' own configurations, from the same run, end SIGNOFF PASS with the same figures as before. The core's simulates Magic's netlist with its coupling capacitance; the ladder's adds the wire resistance (`parasitics = "rc"`) and runs `benches/ladder_codes.sp`, the core and start-up with the drawn ladder and the tap selects from ideal sources:

| configuration | DRC errors | LVS | row | tt | slow_cold | fast_hot | area |
|---|---|---|---|---|---|---|---|
| `signoff/vref_core.toml` | 0 | match | core_loop_gain_margin (dB), at least 6 | 8.51 | 8.43 | 8.62 | 31,636 um2 |
| `signoff/vref_ladder.toml` | 0 | match | ladder_step (%), at most 0.6 | 0.444 | 0.428 | 0.446 | 53,538 um2 |
| | | | ladder_monotonic (%), at least 0 | 0.432 | 0.399 | 0.415 | |
| | | | ladder_step_split (%), rhigh 1700, rsil 6.02, at most 0.6 | 0.535 | 0.485 | 0.581 | |

The verdict of `signoff/vref.toml` in that run is SIGNOFF PASS, with all five planted faults caught. The stretch rows output_noise and trim_coverage_ff_split are missed and gate nothing; they stand in `signoff/pending`, the first with its three attempts (`doc/notes/output-noise.md`), the second with the analysis of the review's finding 17. The coverage at the sheet split is stated as a yield from the model instead (`make coverage-yield`, `doc/coverage_yield.md`). The crossings of the specification's ranges (`make crossings`, `doc/crossings.md`, run outside CI on commit acca0c1) gave 72 runs, 5 with a miss or a failure, all listed in `signoff/pending`: the start-up bench stops with "timestep too small" 3.66 us into its ramp at ff, -40 C, 3.63 V; the search there placed no VTEST, because the target lay beyond the last half tap (the placement now takes the end half tap, and that search then returns one code below the nearest); and the search returns one code below the nearest at three hot crossings (ff with wcs passives, sf and fs at 2.97 V). The 1,000-part model record (`make model-record`, `doc/model_record.md`, commit b459c32) trims every part within 1.156% with no RANGE. `make coverage-yield` was not rerun: its figures predate the centred calibration and the RANGE at the offset trim's end codes.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Verilator, Icarus Verilog, Magic, Netgen, KLayout, GNU make, a C++ compiler, Python 3 with the klayout module, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make trim` | main job: builds the trim logic for co-simulation, draws and extracts the core and the ladder, and runs the whole-circuit trim at typical, one run without mismatch samples (`signoff sim signoff/vref.toml search --corner tt --samples 0`) |
| `make test` | test command: unit tests of the project's own measurement code, `signoff run` whole on each configuration in `signoff/` (`vref.toml`, `vref_core.toml`, `vref_ladder.toml`), and the pending list; ends with `N passed, N failed` |
| `make layout` | the GDS of the drawn blocks under `build/layout/` |
| `make extracted` | signoff's C-only extraction of each drawn block, and the same netlist with its coupling capacitance lumped to ground, which `signoff/vref.toml` simulates |
| `make layout-png` | the layout pictures in `doc/img/` |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the specification's ranges, written to `doc/crossings.md` (about 14 minutes with six runs at a time) |
| `make blocks` | the block benches of the first cut at tt |
| `make flow` | the trim logic alone through the stock OpenROAD flow and OpenSTA (`benches/flow.py`), in `build/flow` |
| `make model-params` | the model bench's fit at tt, copied to `tests/cases/model_params_tt.txt` for the logic bench |
| `make model-record` | outside CI: the model bench over the 20 mismatch samples at tt, then 1,000 model parts trimmed by the trim logic, written to `doc/model_record.md` (about 12 minutes on 2 cores) |
| `make coverage-yield` | outside CI: model fits on a grid of the two sheet resistances at each MOS corner, then 10,000 model parts a corner drawn from the kit's statistical sheet spread and the mismatch run, each trimmed by the trim logic; the share of parts that raise RANGE and the trimmed accuracy of the rest, written to `doc/coverage_yield.md` (about 11 minutes on 3 cores) |
| `make datasheet-plots` | outside CI: the curves of `doc/datasheet.md` in `doc/img/`, after `make model-record`; it installs matplotlib from PyPI when missing |

`.ci/run` installs what is missing (the klayout Python module among it) and calls `make test`. `PDK_ROOT` and `FLOW_HOME` must name the kit's folder and OpenROAD-flow-scripts' `flow` folder.

## Design

The core holds a cascoded hv PMOS mirror (M1 to M3) over three branches. In branch 1, the cascode M4C and M4 feed node A, R1 and M6, a diode of 24 unit hv NMOS devices. In branch 2, the diode M5 feeds node B and M7, one unit. M4 and M5 share their gate, so equal currents force A = B, and

    I * R1 = VGS(M7) - VGS(M6) = n * VT * ln(24)

The output branch sends a copy of I through the R2 ladder into the diode M8, so a tap k gives

    VREF(k) = VGS(M8) + (Rbase + Rseg(0) + ... + Rseg(k-1)) / R1 * n * VT * ln(24)

R1 and the R2 base are both about 61% rsil and 39% rhigh by resistance (14 rsil and 21 rhigh units in R1, 34 and 48 in the base, all of one rsil and one rhigh size), so their ratio has no first-order TC. Each trim segment is two equal rhigh units with a half-step tap between them that only the search uses. A segment of rhigh alone makes the step I * Rseg nearly flat over temperature. The segments are shorter than the base's rhigh unit and grow by 0.44% a code (unit lengths 0.610 to 0.715 um), so every step is the same share of VREF and the largest step stays at or under 0.6% with rsil and rhigh at opposite sheet limits (`doc/notes/resistor-split.md`).

| block | file | ports | what it does |
|---|---|---|---|
| core | `circuits/vref_core.sp` | VDD VSS PG NG G4 LTOP LBOT | mirror, M4C/M4/M5, M6 (24 units), M7, R1, M8; the M4 gate has its own port G4, joined to NG in `vref_top` and opened by the `loop` bench |
| start-up | `circuits/vref_startup.sp` | VDD VDDL VSS PG NG POR READY | senses NG low, pulls PG down until the core runs, POR at 3.3 V, READY at 1.2 V |
| ladder | `circuits/vref_ladder.sp` | LTOP LBOT VREF SEL[5:0] SELB[5:0] VSS | R2 base, 31 two-unit rhigh segments of graded length, 6-level tree of 126 hv NMOS switches into VREF |
| level shifter | `circuits/vref_level_shifter.sp` | VDD VDDL VSS SET CLR PRE Q QB | cross-coupled hv latch, lv set/clear pull-downs under hv cascodes gated by VDDL, preset by PRE |
| comparator | `circuits/vref_comparator.sp` | VDD VDDL VSS PG INP INN CLK EN CAL CALB OFS[6:0] OFSB[6:0] OUT | PMOS-input hv preamplifier biased from PG with degenerated sources and a 7-bit offset trim (a current DAC steered between them), a calibration switch that puts both inputs on INN, StrongARM latch whose tail is reset with it, SR latch, 1.2 V output |
| top | `circuits/vref_top.sp` | VDD VDDL VSS VREF VTEST SET[5:0] CLR[5:0] CKSET CKCLR ENSET ENCLR CALSET CALCLR OSET[6:0] OCLR[6:0] CMP READY | the blocks with sixteen level shifters; included by the benches |

The ladder tap index is 2 x code + half. Six level shifters carry it, a seventh the comparator clock, an eighth the comparator enable, a ninth the calibration switch and seven more the offset trim code. POR presets them to tap 32 (code 16), clock low, enable low, calibration off and offset code 64, so VREF sits at its untrimmed mid value before the 1.2 V rail exists.

### Layout

The core and the ladder are drawn by Magic Tcl scripts (`layout/vref_core.tcl`, `layout/vref_ladder.tcl`) that place the kit's device generators and draw their own wires; `make layout` writes their GDS under `build/layout/`, and `layout/resistor_layers.py` adds the rhigh marker layers (nSD, EXTBlock) that Magic leaves out. The other blocks are schematic.

| cell | size | matching |
|---|---|---|
| `vref_core` | 96.1 x 329.1 um | M6 (24 units) and M7 in a 5 x 5 common-centroid array inside a ring of dummies, M7 in the centre; M4 and M5 as M4 M5 M5 M4; M1 to M3 interdigitated with dummies at the ends; each PMOS cascode in its own well; R1's rsil and rhigh units as arrays with end dummies along the east edge |
| `vref_ladder` | 239.6 x 223.4 um | the R2 base's rsil and rhigh units as arrays with end dummies along the west edge, in the orientation of R1, so the two face each other; the trim segments as two strings in parallel, A running east from the middle of one row and B mirroring it to the west, so every step has its centroid at the row's middle; neighbouring units of a string joined at their pads, so no long wire carries the reference current, and the strings tied at every tap; the tap tree beside the row |

Units run north-south in both cells. Every N+ area outside a well has a substrate tie within 20 um, and every port is labelled on metal. The 120 um devices are drawn as two fingers, because each finger is a device in the extracted netlist of the long transients (`doc/notes/extracted-cost.md`). Pictures: `doc/img/vref_core.png`, `doc/img/vref_ladder.png` (`make layout-png`).

### Trim logic

`rtl/vref_trim.sv` keeps one code register and the comparator's offset trim code. Each search starts with a calibration: CAL puts both preamplifier inputs on tap 31, the first trial's half tap, and seven latch decisions set the offset trim MSB first (16 clock cycles), which the search then keeps (`doc/notes/comparator-offset-trim.md`). Once CAL falls the trim's fixed unit leaves the pair's SP side, which centres the calibration's residual by half a trim step (`doc/notes/offset-trim-centring.md`), and a calibration that ends at trim code 0 or 127 raises RANGE at DONE. A search runs MSB first with four clock cycles a bit (drive the trial, two settling cycles, one comparator clock) and judges trial code c at the half-step tap c - 1/2, so it returns the nearest code, or its neighbour when VTEST lies within the comparator's residual offset of a half-step tap. TRIM, LOAD and CODE_IN pass through two-flop synchronisers, as READY does, so a search starts on the third rising clock edge after TRIM rises and a field code is taken on the third edge after LOAD rises, with CODE_IN steady while LOAD is high. A result of code 0 or code 31 gets one more compare at that code, and RANGE rises when VTEST lies outside the span from code 0 to code 31. A search starts only while READY is high; a request made earlier waits, and a READY drop during a search abandons it and starts again once READY returns. The register is written by a search or by CODE_IN while LOAD is high (a field load also clears DONE and RANGE), and is driven into the level shifters whenever READY is high, so a core restart that preset code 16 is overwritten within two cycles. Outside a search the comparator's enable and clock are cleared whenever READY is high, also after a reset that came during a search, while the tap is driven only once a code is held (`doc/notes/reset-and-calibration-ends.md`).

| port | dir | function |
|---|---|---|
| clk, rst_n | in | tester or system clock (1 MHz), asynchronous reset |
| trim | in | a rising edge requests a search |
| load, code_in[4:0] | in | field code and its load strobe |
| ready | in | core running, from the start-up block |
| cmp | in | 1 when VTEST is above the selected tap |
| set[5:0], clr[5:0] | out | tap index into level shifters 1 to 6, never both high |
| clk_set, clk_clr, en_set, en_clr | out | comparator clock and enable through level shifters 7 and 8 |
| cal_set, cal_clr, ofs_set[6:0], ofs_clr[6:0] | out | calibration switch and offset trim code through level shifters 9 to 16 |
| offset[6:0] | out | calibrated offset trim code |
| code[4:0], done, range | out | search result, completion and out-of-range flag |
| valid | out | the level shifters hold the register's code, except in the cycle after a field load writes CODE |

### Tester procedure

The tester procedure and its timing are in `doc/datasheet.md`, with the pins, the electrical characteristics, the curves, the departures from the published circuit and the area.

### Model

`model/vref_model.sv` is a real-number model of the reference as the trim logic sees it: VREF = VGS(M8) + R2(tap) / R1 * n VT ln(24), each term with its own temperature law and VGS(M8) and the current with a supply term, the R2 taps as a table, the level shifters, and CMP with the comparator's offset and its offset trim, half a trim step higher while CAL is high (the calibration runs as on the chip). Its parameters are read from a file that the `model` bench fits to block runs of the extracted core and ladder, the start-up and the comparator at each corner (`benches/model.py`, `benches/model_fit.py`); it is never typed in. The logic bench runs the trim logic against it with the fit at tt (`tests/cases/model_params_tt.txt`, written by `make model-params`), and `make model-record` trims 1,000 model parts.

## Benches

Every bench of `signoff/vref.toml` instantiates `vref_top`, or its blocks, with every block in transistors; logic levels reach the level shifters through kit `sg13g2_buf_1` cells. VTEST comes through `bench_pad` (1 kOhm, 2 pF of kit MIM, the kit's `diodevdd_2kv` and `diodevss_2kv`) and VREF carries 1 pF of kit MIM (`bench_load`). Each ngspice run has one thread. The transients take KLU and keep abstol 1e-13 and chgtol 1e-16; the DC decks keep the default solver with reltol 1e-6, `itl2=20` and `noopiter` (`doc/notes/signoff-time.md`, `doc/notes/dc-bench-time.md`). The whole-circuit benches whose subject is not start-up ramp VDD in 2 us and clock the logic once VDDL is up (`benches/lib/trim_request.sp`, `benches/lib/field_load.sp`).

The CPU column gives the wall time of each single-thread run in the clean-clone run of the Results, with eight runs sharing eight cores, which stands for the run's CPU time. The column before gives the same for the run of commit 556cd5d.

| bench | what it runs | figures | CPU a run now (tt / slow_cold / fast_hot; a mismatch sample) | before |
|---|---|---|---|---|
| codes | DC sweep of the tap index over the 32 codes; also with rsil and rhigh apart, and over the 20 mismatch samples | step_max_pct, step_min_pct, cover_margin_pct | 7 / 33 / 6 s; 6 to 16 s a sample; 6 to 31 s at the sheet splits | 12 / 107 / 10 s; 19 s |
| trim | command (`benches/trim.py`): nearest code at 27 C, 3.3 V, then -40 to 125 C in 15 C steps at 2.97, 3.3 and 3.63 V | deviation_pct, cover_margin_pct, untrimmed_*, code | 27 / 21 / 31 s; 27 to 48 s a sample; 21 to 32 s at the sheet crossings | 48 / 38 / 74 s; 59 s |
| line | DC sweep of VDD 2.97 to 3.63 V at codes 0, 16, 31 | shift_pct | 9 / 8 / 9 s | 16 / 17 / 18 s |
| search | whole circuit, trim logic under d_cosim (Verilator): operating point, VTEST 0.35 mV from the half tap nearest 0.890 V toward it, offset calibration and 5-bit search, 47 us | error_pct, code, expected_code, code_miss, kick_mv, residual_mv, local_step_mv, settle_done_us, offset_code | 201 / 221 / 197 s; 210 to 244 s a sample | 270 / 393 / 281 s; 271 s |
| search_below | one calibrated search with VTEST 20% below the target, 48 us | range | 198 / 209 / 207 s | 497 / 707 / 511 s for both searches in one run |
| search_above | one calibrated search with VTEST 20% above the target, 48 us | range | 205 / 232 / 194 s | (in search_range) |
| brownout | field load of code 5, VDD dips to 2.0 V for 20 us with VDDL up, 40 us of recovery, 83 us | loaded_error_pct, settle_valid_us, error_pct, restarted, ready_fell | 84 / 100 / 83 s | 326 / 489 / 326 s for both dips in one run |
| brownout_deep | as brownout, with VDD at 0.3 V for 20 us | error_pct, ready_fell, restarted | 126 / 133 / 114 s | (in brownout) |
| startup | 10 us VDD ramp from 0 V, VDDL off, 300 us | settle_us, final_error_pct | 31 / 43 / 34 s | 34 / 41 / 38 s |
| startup_forced | core clamped at zero current at steady VDD, released at 5 us | error_pct | 16 / 19 / 18 s | 31 / 34 / 34 s |
| startup_slow | 10 ms VDD ramp, 11 ms | error_pct | 30 / 36 / 25 s | 117 / 140 / 132 s |
| iq | transient after start-up with a code driven, comparator clock stopped | supply_ua | 30 s (tt only) | 40 s (tt only) |
| iq_reset | whole circuit: reset in the middle of a calibration, then a field load; supply current after each, 48.5 us | after_reset_ua, idle_ua, added_ua, en_high | 104 s (tt only) | new |
| comparator_trim | DC sweep of the comparator's offset trim over its 128 codes with the threshold servo, comparator biased from the core | range_low_mv, range_high_mv, step_max_mv, step_min_mv | 15 / 12 / 11 s | new |
| loop | .ac of the core with the probe `Vloop` between NG and the M4 gate, in the bench's own top | gain_margin_db | 3 / 3 / 4 s | 4 / 3 / 1 s |
| psrr | .ac of VDD at code 16 | psrr_1khz_db | 4 / 4 / 4 s | 5 / 4 / 5 s |
| noise | .noise at code 16, 10 Hz to 100 kHz; and to 100 MHz weighted by the preamplifier's output pole (1.9 MHz), the noise that each decision of a search carries | output_uv, band_noise_mv | 6 / 6 / 7 s | 10 / 8 / 10 s |
| headroom | command (`benches/headroom.py`): operating points at 2.97 V at taps 0 and 62, comparator enabled, VTEST following VREF; VDS - VDSsat of every hv MOS of the core and of the preamplifier, its offset trim units included | headroom_mv, worst device named in the log | 9 / 10 / 7 s at 2.97 V | 9 / 11 / 7 s |
| model | command (`benches/model.py`): block runs of the core with its start-up, the ladder, the comparator and two R1 units from -40 to 125 C at three supplies; the fit; the model in Icarus against the whole circuit at the trimmed code and codes 0, 16 and 31 | error_mv, step_max_pct, deviation_pct, the fitted parameters | 46 / 47 / 63 s | 56 / 55 / 55 s |
| model_fit | command (`benches/model.py --fit-only`): the model bench's block runs and fit, and the model at every code over temperature and supply, without the whole-circuit comparison | step_max_pct, step_min_pct | 12 / 12 / 12 s; 12 / 23 / 25 s in the planted fault | new |
| rules | command (`benches/rules.py`): the kit's rules LU.b and wide-metal spacing measured on both drawn GDS by `benches/rules_measure.py` | lu_b_violations, wide_space_violations | 1 s (tt only) | 2 s |
| logic | command (`benches/logic.py`): the trim logic against the model in Icarus, 181 self-checking cases (every code, both sides of every half-step boundary, the ends and outside the span, field loads, TRIM before READY, READY drops at every bit, LOAD and reset during a search and a calibration, offsets at and beyond the trim's ends, the centred calibration) | failures, cases | 1 s (tt only) | under 1 s |
| flow | command (`benches/flow.py`): the stock OpenROAD flow on sg13g2_stdcell with `flow/config.mk` and `flow/vref_trim.sdc` (1 MHz, CORNERS = slow fast, 5% derate early and late), then OpenSTA once at each corner with its Liberty alone, the routed netlist and its SPEF | violations, setup and hold slack at slow (1.08 V, 125 C) and fast (1.32 V, -40 C), derate_pct | 109 s (tt only) | 111 s on 2 cores |
| reset | command (`benches/reset.py`): the trim logic in Icarus, outputs after reset | unknown_outputs | 0 s (tt only) | under 1 s |

In the clean-clone run the rows of `signoff/vref.toml` took 18 min 59 s of wall time, its five planted faults 50 s, and the drawn blocks' configurations about 1 min 30 s together; the run's processes used 157.8 CPU-minutes in all, against 253 for commit 14862cd. The search benches take two thirds of it: 23 runs of `search` and six of the range searches, each about 3.5 minutes with eight runs sharing the cores. The longest single runs were mismatch samples of `search` (244 s).

| planted fault | what the patch does | bench rerun | caught by | time in the clean-clone run |
|---|---|---|---|---|
| startup_never_off (`tests/faults/startup_never_off.patch`) | a start-up injector whose gate is tied high | `iq` at tt | quiescent_current | 33 s |
| ladder_growth (`tests/faults/ladder_growth.patch`) | the segments' growth typed as 1.0441 a code instead of 1.00441 in the generator; rebuilds the ladder's netlist, layout and extraction | `model_fit` at every corner (12 to 25 s) | model_trim_step | 49 s |
| offset_trim_reversed (`tests/faults/offset_trim_reversed.patch`) | every offset trim bit with its two switch gates swapped, so the balance rises with the code | `comparator_trim` at every corner | offset_trim_monotonic | 43 s |
| logic_trial_tap (`tests/faults/logic_trial_tap.patch`) | trial code c judged at tap 2c instead of 2c - 1 | `logic` | logic_bench | 1 s |
| reset_done_unreset (`tests/faults/reset_done_unreset.patch`) | DONE left out of the reset | `reset` | logic_reset | under 1 s |
| core_m7_row (`tests/faults/core_m7_row.patch`, in `signoff/vref_core.toml`) | the M7 drain condition written for the whole centre row of the M6 array | none, the core's LVS | LVS of the core | 8 s |

The figures written in the decks' `.control` blocks come from one shared copy of each measurement in `benches/measure/`, which the decks include and `tests/test_deck_measure.py` runs on small decks with known answers (`tests/cases/measure_*.sp`).

## Files

| path | contents |
|---|---|
| `circuits/` | one block a file as a SPICE subcircuit; `vref_ladder.sp` is generated by `gen_ladder.py`, and `vref_top.sp` joins the blocks for the benches |
| `layout/` | the Magic Tcl scripts of the drawn blocks, `vref_ladder_sizes.tcl` (generated by `circuits/gen_ladder.py` with the netlist), `resistor_layers.py`, `ground_coupling.py` and `layout_png.py` |
| `rtl/` | `vref_trim.sv`, the calibration, search and code hold, and `vref_trim_cosim.sv`, its two-vector wrapper for d_cosim |
| `model/` | `vref_model.sv`, the real-number model of the reference |
| `flow/` | `config.mk`, `vref_trim.sdc`, `run.sh` and the flow's hook scripts for the stock OpenROAD flow |
| `benches/` | the sign-off benches, their shared parts in `lib/`, the shared deck measurements in `measure/`, the testbenches of the logic and the model in `logic/` and `model/`, and `dev/` with the block benches, the crossings run, the 1,000-part record and the datasheet plots |
| `signoff/` | `vref.toml` (the whole reference, kind models), `vref_core.toml` and `vref_ladder.toml` (the drawn blocks, kind analog), the locked limits and corners, and `pending` |
| `doc/` | `datasheet.md`, `design_review.rst`, `crossings.md` (generated by `make crossings`), `model_record.md` (generated by `make model-record`), `coverage_yield.md` (generated by `make coverage-yield`), the design notes in `notes/` and the pictures in `img/` |
| `tests/` | unit tests, their inputs in `cases/`, planted faults in `faults/` |
