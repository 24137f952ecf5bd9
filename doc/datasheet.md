# Shared-rail voltage reference on SG13G2: datasheet

The reference is an op-amp-less MOS bandgap with no bipolar device, after the circuit of "A Bandgap Voltage Reference With Only MOS Transistors" (Section III). It runs from the 3.3 V rail (2.97 to 3.63 V) over -40 to 125 C, from the moment the rail is up and before any regulator. A cascoded hv PMOS mirror feeds three branches: M4 and M5 force the two branch nodes equal, so the output current is I = n VT ln(24) / R1, set by the weak-inversion M6 (24 units) and M7 (one unit), and the output branch gives

    VREF(k) = VGS(M8) + R2(k) / R1 * n VT ln(24)

R2 is tapped at 32 codes by a tree of hv switches into the high-impedance VREF node, so no switch carries the reference current. The part is trimmed once on chip against a tester voltage by a 5-bit search with an hv StrongARM comparator, and the code is then held by hv level shifters from pins in the field.

The chosen VREF is **0.890 V**. Every trim and search in the benches aims at it.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | 3.3 V | core, ladder, level shifters, comparator |
| VDDL | supply | 1.2 V | trim logic and the logic side of the level shifters |
| VSS | supply | | ground |
| VREF | output | analog | reference, high impedance (drives a capacitive load such as 1 pF) |
| VTEST | input | analog | tester voltage through the probe pad, used only during trim |
| clk | input | 1.2 V | 1 MHz tester or system clock |
| rst_n | input | 1.2 V | asynchronous reset, active low |
| trim | input | 1.2 V | a rising edge requests a search |
| load, code_in[4:0] | input | 1.2 V | field code and its strobe |
| code[4:0] | output | 1.2 V | code held in the register |
| done | output | 1.2 V | search finished |
| range | output | 1.2 V | VTEST lay outside the span of codes 0 to 31, or the offset calibration ended at trim code 0 or 127 |
| valid | output | 1.2 V | the level shifters hold the register's code, except in the cycle after a field load writes CODE |

READY, CMP and the level-shifter drives (SET, CLR, clock and enable) run between the trim logic and the analog macro and are not pins of the IP.

## Electrical characteristics

Figures are the worst over the three sign-off corners of `signoff/vref.toml`: tt (3.3 V, 27 C), slow_cold (ss, 2.97 V, -40 C, resistors and capacitors wcs) and fast_hot (ff, 3.63 V, 125 C, bcs), and over the 20 fixed-seed mismatch samples at tt where a row asks for them. They come from the run of `.ci/run` on a clean clone that the README's Results name. "Extracted" means the core and the ladder simulated from their extracted layouts (C only, coupling lumped to ground) with the start-up, level shifters and comparator from their schematics.

| row | limit | worst | at | source |
|---|---|---|---|---|
| trimmed_accuracy (%) | at most 3 | 1.295 | fast_hot | extracted |
| line_regulation (%) | at most 1 | 0.0092 | slow_cold | extracted |
| trim_step (%) | at most 0.6 | 0.440 | tt | extracted |
| trim_monotonic (%) | at least 0 | 0.410 | slow_cold | extracted |
| trim_coverage (%) | at least 0 | 1.55 | fast_hot | extracted |
| trim_coverage_mismatch (%) | at least 0 | 5.75 | tt, sample 17 | extracted |
| function_typical (%) | at most 1.5 | 0.202 | tt | extracted, whole circuit with the logic under d_cosim |
| search_accuracy (%) | at most 1.5 | 0.224 | fast_hot | extracted, whole circuit |
| search_accuracy_mismatch (%) | at most 1.5 | 0.232 | tt, 20 samples | extracted, whole circuit |
| search_residual (mV), beyond half the local step, 5 ns before the last decision | at most 0.7 | -0.307 | slow_cold | extracted, whole circuit |
| search_nearest (codes from the code nearest VTEST, with VTEST 0.35 mV from a half-step tap) | at most 0 | 0 | every corner | extracted, whole circuit |
| search_nearest_mismatch | at most 0 | 0 | tt, 20 samples | extracted, whole circuit |
| search_residual_mismatch (mV) | at most 0.7 | -0.231 | tt, 20 samples | extracted, whole circuit |
| trim_step_mismatch (%) | at most 0.6 | 0.492 | tt, 20 samples | extracted |
| startup_settling (us), from the start of a 10 us ramp | at most 100 | 10.93 | slow_cold | extracted |
| quiescent_current (uA), tt alone, with the logic driving a code | at most 30 | 14.74 | tt | extracted |
| loop_gain_margin (dB) | at least 6 | 8.43 | slow_cold | extracted |
| model_agreement (mV) | at most 3 | 0.155 | slow_cold | model against extracted |
| logic_bench (failures) | at most 0 | 0 | | RTL against the model, Icarus |
| logic_reset (unknown outputs) | at most 0 | 0 | | RTL, Icarus |
| flow_violations | at most 0 | 0 | | routed trim logic, stock OpenROAD flow |
| flow setup slack, slow and fast (ns) | at least 0 | 9.71 | slow | routed netlist and SPEF, OpenSTA |
| flow hold slack, slow and fast (ns) | at least 0 | 0.145 | fast | routed netlist and SPEF, OpenSTA |
| flow_derate (%) | at least 5 | 5 | | OpenSTA session |
| psrr at 1 kHz (dB), stretch | at least 40 | 68.2 | slow_cold | extracted |
| output_noise, 10 Hz to 100 kHz (uV rms), stretch | at most 50 | 73.9 (missed) | fast_hot | extracted, .noise |

quiescent_current holds once the trim logic drives the level shifters. Until then (rst_n low, or VDDL absent) the latch nodes of the undriven shifters float, so after power-up the supply current is higher and falls to that figure as they discharge, and at -40 C with VDDL absent it stays higher.

Printed without a limit: the untrimmed error at code 16, at 27 C and 3.3 V on each corner's process, is -0.17% at tt, +4.41% at slow_cold and -4.87% at fast_hot, and the untrimmed deviation over temperature and supply is at most 1.15%. The offset trim covers at least 10.58 mV either side of code 64 with steps of 0.166 to 0.217 mV (`comparator_trim`, fast_hot and slow_cold), and a reset in the middle of a calibration leaves 0.0002 uA more supply current than a field load (`iq_reset`, tt). The noise that each decision of a search carries, VREF's noise weighted by the comparator preamplifier's output pole, is at most 0.143 mV rms (fast_hot, `noise` bench), beside the 0.7 mV of search_residual.

The ladder's step with its wire resistance, from its own configuration on the extracted layout with resistance (`signoff/vref_ladder.toml`, same run): at most 0.446% (fast_hot), at most 0.581% with rhigh at 1700 and rsil at 6.02 Ohm a square, and at least 0.399%.

Coverage at the sheet split, from the model (`make coverage-yield`, `doc/coverage_yield.md`, made before the centred calibration and the RANGE at the offset trim's end codes, and not rerun since): over 10,000 parts a MOS corner drawn from the kit's statistical sheet spread and the mismatch run, none raises RANGE at tt, 0.03% at slow_cold and 9.98% at fast_hot, where every lost part has rhigh low and rsil high. The trimmed accuracy of the other parts is at most 1.78%. The stretch row trim_coverage_ff_split, the ff corner with rhigh at 1020 and rsil at 7.98 Ohm a square, is missed at -1.60%.

The model bench also gives the trim step over the whole temperature and supply range at every corner, which the `codes` bench sees only at the corner's own temperature: at most 0.444% (project row model_trim_step, at most 0.6%).

## Curves

VREF against temperature at 3.3 V at the trimmed code of each corner (`trim` bench, extracted):

![VREF against temperature](img/vref_temperature.png)

VREF against code at 27 C and 3.3 V (`trim` bench, extracted):

![VREF against code](img/vref_codes.png)

Start-up from zero current with a 10 us VDD ramp and VDDL off, at tt (`startup` bench, extracted):

![Start-up](img/startup.png)

One search at tt with the trim logic under d_cosim: VTEST 0.35 mV from the half tap nearest 0.890 V, the offset calibration from 8.5 us, the search, DONE at 42.5 us and EN's kick after it (`search` bench, extracted):

![Search](img/search.png)

Trimmed code and trimmed accuracy of 1,000 model parts (`doc/model_record.md`, model):

![Trim histogram](img/trim_histogram.png)

The drawn core and ladder:

![Core](img/vref_core.png)
![Ladder](img/vref_ladder.png)

The curves were made by `make model-record` on commit b459c32 and `make datasheet-plots` on commit acca0c1, whose circuits and logic are those of the clean-clone run that the README's Results name (their own `signoff sim` runs at the corners above, without mismatch samples).

## Trim

Each search starts with a calibration of the comparator's offset. CAL puts both preamplifier inputs on the first trial's half tap, and a 7-bit successive approximation of the latch's own decisions, MSB first, sets an offset trim in the preamplifier (a current DAC steered between the pair's degenerated sources, about 0.2 mV a code and at least 10.6 mV either side of code 64 at every corner, see `doc/notes/comparator-offset-trim.md`). CAL is then released, and the code is held through the search and kept for the next one; the trim is idle while EN is low. The first calibration bit has the search's two settling cycles and each later bit two cycles, so the calibration takes 16 cycles.

The successive approximation leaves the comparator's threshold anywhere from zero to one trim step towards the lower code. The trim's fixed unit therefore feeds the pair's SP side only while CAL is high and is dumped to VSS once CAL falls, which moves the threshold half a trim step towards the higher code and centres the residual (`doc/notes/offset-trim-centring.md`). A calibration that ends at trim code 0 or 127 means the offset lies at or beyond the trim's range, so RANGE is raised at DONE and the part is rejected like one whose VTEST lies outside the codes' span.

The search then runs MSB first, four clock cycles a bit: the trial tap is driven, two cycles let VREF settle through the tree into the comparator's input, and one cycle clocks the comparator. Trial code c is judged at the half-step tap between codes c - 1 and c, so the search returns the code nearest VTEST, or its neighbour when VTEST lies within the comparator's residual offset of a half-step tap. A result of code 0 or code 31 gets one more compare at that code, and RANGE rises when VTEST lies outside the span. TRIM, LOAD and CODE_IN pass two-flop synchronisers, as READY does. A search starts only while READY is high, and a READY drop during the calibration or the search abandons it and starts again with the calibration once the core is back, because POR presets the offset trim to code 64.

### Tester procedure

1. Power VDD and VDDL, hold rst_n low for at least three clock cycles, then release it. With a 10 us VDD ramp from 0 V, VREF is within 1% of its final value 11.02 us after the ramp starts at the slowest corner (slow_cold), that is 1.02 us after VDD reaches its final value, and READY follows the core.
2. Drive VTEST to the chosen VREF (0.890 V) through the probe. The probe must not drive VTEST before VDD is up, because the pad's ESD diode would then feed the rail.
3. Raise TRIM and hold it for at least two clock cycles. The comparator is calibrated and the search follows. DONE rises 38 clock cycles after TRIM rises (42 when the result is code 0 or code 31), or after READY if TRIM came first. VTEST must stay steady from TRIM until DONE, although the calibration does not read it.
4. Reject the part if RANGE is high: VTEST lay outside the span of the codes, or the comparator's offset lay beyond its trim's range. Otherwise read CODE and program it into the part's code storage.
5. In the field, drive the stored code on CODE_IN and raise LOAD for at least three clock cycles, with CODE_IN steady while LOAD is high. The code is taken on the third rising edge after LOAD rises, and DONE and RANGE are cleared. VALID rises on the fifth edge after LOAD rises, once the level shifters hold the new code. Over a different held code, VALID still reads high in the cycle after the code is taken, while the level shifters still hold the old code, then falls for one cycle before it rises.

| step | clock cycles at 1 MHz | time |
|---|---|---|
| reset | 3 | 3 us |
| TRIM to the end of the calibration | 19 | 19 us |
| TRIM to DONE, codes 1 to 30 | 38 | 38 us |
| TRIM to DONE, codes 0 and 31 | 42 | 42 us |
| field load to VALID | 5 | 5 us |
| VREF within 0.1% after DONE, worst corner | | 3.16 us (slow_cold) |
| VREF within 0.1% after VALID, worst corner | | 0.08 us (slow_cold) |

EN falls one cycle after DONE and its edge kicks PG, so every tap moves by tens of millivolts for about a microsecond. VREF is within 0.1% of its final value 3.03 to 3.16 us after DONE at the three corners (`search` bench, settle_done_us), and a programmer that reads VREF must wait that long. After a field load VALID rises once the level shifters hold the code, and VREF is then already within 0.1% (`brownout` bench, settle_valid_us: at most 0.08 us).

## Model

`model/vref_model.sv` is a real-number SystemVerilog model of the reference as the trim logic sees it: VREF at each tap index from the equation above, with VGS(M8) quadratic in temperature and linear in supply, n and the R1 units each with their own temperature law, the R2 taps as a table with a temperature law for each tap, and CMP with the comparator's offset and its offset trim, which the trim logic calibrates as on the chip. The `model` bench fits its parameters at each corner to block simulations of the extracted core, start-up, ladder and comparator, then compares the model with the whole circuit from -40 to 125 C at 2.97, 3.3 and 3.63 V at the code that the transistors' trim chose and at codes 0, 16 and 31. The largest difference is 0.134 mV at tt, 0.154 mV at slow_cold and 0.098 mV at fast_hot.

Over 1,000 model parts with the spread of the mismatch run at tt, each calibrated and trimmed by the trim logic, every part trims within the span and within 3%: the trimmed accuracy is 1.02% on average and 1.15% at most, the trim error at 27 C is at most 0.267% (0.465% before the offset calibration), and the codes lie between 13 and 19 (`doc/model_record.md`, `make model-record` on commit 556cd5d, from the model).

## Departures from the published circuit

- The SG13G2 3.3 V hv devices replace the 1.8 V devices of the paper's 0.18 um process. With M6/M7 and M8 in weak inversion the temperature balance comes at 0.890 V rather than near 606 mV or 1 V, so that is the chosen VREF.
- The mirror is cascoded and M4 has its own cascode, so the two branch nodes stay equal over a 0.66 V supply range. The paper's ±10% of 1.8 V is 0.36 V.
- The published circuit relies on starting alone. A designed start-up leaves the zero-current state at every corner and drives READY.
- R1 and the R2 base hold the same share of rsil and rhigh, so their ratio has no first-order temperature coefficient. The trim segments are rhigh alone and grow by 0.44% a code, so every step is the same share of VREF, nearly independent of temperature, and no larger than 0.6% with rsil and rhigh at opposite sheet limits. The paper mixes both resistor types in each trim resistor.
- The taps feed a high-impedance node through a 6-level tree of hv switches, so no switch carries the reference current. Each segment has a half-step tap that only the search uses.
- The paper picks its resistors by simulation for each corner. Here an on-chip comparator with a preamplifier and a successive-approximation search trim every part against a tester voltage.
- The temperature range extends to 125 C.

## Area

| block | size | area | state |
|---|---|---|---|
| core (`vref_core`) | 96.1 x 329.1 um | 31,636 um2 | drawn, DRC clean, LVS match |
| ladder and tap tree (`vref_ladder`) | 239.6 x 223.4 um | 53,538 um2 | drawn, DRC clean, LVS match |
| trim logic (`vref_trim`) | | 12,155 um2 core area (21,475 um2 die) | placed and routed by the stock flow, 377 cells |
| start-up, sixteen level shifters, comparator | | not drawn | schematic |
