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
         ┌─────┴────────────────────────┐  SEL/SELB  │         CLK,EN│       │ CMP (1.2 V)
         │ level shifters x8, preset    ├────────────┘───────────────┘       │
         │ to code 16 by POR            │                                    │
         └─────▲────────────────────────┘                                    │
               │ SET/CLR (1.2 V)                                             │
         ┌─────┴─────────────────────────────────────────────────────────────┴───┐
         │ vref_trim: SystemVerilog on sg13g2_stdcell, VDDL (1.2 V)               │
         └─────────────────────────────────────────────────────────────────────────┘
```

## Results

RESULTS_TABLE

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models, Verilator, GNU make, a C++ compiler and Python 3, and `signoff`, the project's sign-off tool. Only a run of `signoff run signoff/vref.toml` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make trim` | main job: builds the trim logic for co-simulation and runs the whole-circuit trim at typical (`signoff sim signoff/vref.toml search --corner tt`) |
| `make test` | test command: unit tests of the trim bench's measurement code, `signoff run signoff/vref.toml` whole, and the pending list; ends with `N passed, N failed` |
| `make blocks` | the block benches of the first cut at tt |

`.ci/run` installs what is missing and calls `make test`.

## Design

The core holds a cascoded hv PMOS mirror (M1 to M3) over three branches. In branch 1, the cascode M4C and M4 feed node A, R1 and M6, a diode of 24 unit hv NMOS devices. In branch 2, the diode M5 feeds node B and M7, one unit. M4 and M5 share their gate, so equal currents force A = B, and

    I * R1 = VGS(M7) - VGS(M6) = n * VT * ln(24)

The output branch sends a copy of I through the R2 ladder into the diode M8, so a tap k gives

    VREF(k) = VGS(M8) + (Rbase / R1) * n * VT * ln(24) + k * Vstep

R1 and the R2 base are both 60% rsil and 40% rhigh (14 and 21 units in R1, 32 and 48 in the base), so their ratio has no first-order TC. Each trim step is two rhigh units, which makes the step I * Rseg nearly flat over temperature, and the tap between the two units is a half-step tap that only the search uses.

| block | file | ports | what it does |
|---|---|---|---|
| core | `circuits/vref_core.sp` | VDD VSS PG NG LTOP LBOT | mirror, M4C/M4/M5, M6 (24 units), M7, R1, M8; loop-gain probe `Vloop` at the M4 gate |
| start-up | `circuits/vref_startup.sp` | VDD VDDL VSS PG NG POR READY | senses NG low, pulls PG down until the core runs, POR at 3.3 V, READY at 1.2 V |
| ladder | `circuits/vref_ladder.sp` | LTOP LBOT VREF SEL[5:0] SELB[5:0] VSS | R2 base, 31 two-unit rhigh steps, 6-level tree of 126 hv NMOS switches into VREF |
| level shifter | `circuits/vref_level_shifter.sp` | VDD VDDL VSS SET CLR PRE Q QB | cross-coupled hv latch, lv set/clear pull-downs under hv cascodes gated by VDDL, preset by PRE |
| comparator | `circuits/vref_comparator.sp` | VDD VDDL VSS PG INP INN CLK EN OUT | PMOS-input hv preamplifier biased from PG, StrongARM latch, SR latch, 1.2 V output |
| top | `circuits/vref_top.sp` | VDD VDDL VSS VREF VTEST SET[5:0] CLR[5:0] CKSET CKCLR ENSET ENCLR CMP READY | the blocks with eight level shifters; included by the benches |

The ladder tap index is 2 x code + half. Six level shifters carry it, a seventh the comparator clock and an eighth the comparator enable. POR presets them to tap 32 (code 16), clock low and enable low, so VREF sits at its untrimmed mid value before the 1.2 V rail exists.

### Trim logic

`rtl/vref_trim.sv` keeps one code register. A search runs MSB first with four clock cycles a bit (drive the trial, two settling cycles, one comparator clock) and judges trial code c at the half-step tap c - 1/2, so it returns the nearest code. A result of code 0 or code 31 gets one more compare at that code, and RANGE rises when VTEST lies outside the span from code 0 to code 31. A search starts only while READY is high; a request made earlier waits, and a READY drop during a search abandons it and starts again once READY returns. The register is written by a search or by CODE_IN while LOAD is high, and is driven into the level shifters whenever READY is high, so a core restart that preset code 16 is overwritten within two cycles.

| port | dir | function |
|---|---|---|
| clk, rst_n | in | tester or system clock (1 MHz), asynchronous reset |
| trim | in | a rising edge requests a search |
| load, code_in[4:0] | in | field code and its load strobe |
| ready | in | core running, from the start-up block |
| cmp | in | 1 when VTEST is above the selected tap |
| set[5:0], clr[5:0] | out | tap index into level shifters 1 to 6, never both high |
| clk_set, clk_clr, en_set, en_clr | out | comparator clock and enable through level shifters 7 and 8 |
| code[4:0], done, range | out | search result, completion and out-of-range flag |
| valid | out | the level shifters hold the register's code |

### Tester procedure

1. Power VDD and VDDL, hold rst_n low, then release it.
2. Drive VTEST to the chosen VREF (0.890 V) through the probe and pad.
3. Raise TRIM and wait for DONE (about 22 to 26 clock cycles at 1 MHz after READY).
4. Reject the part if RANGE is high. Otherwise read CODE and program it into the part's code storage, which drives CODE_IN and LOAD in the field.


## Benches

BENCH_SECTION

## Files

| path | contents |
|---|---|
| `circuits/` | one block a file as a SPICE subcircuit; `vref_ladder.sp` is generated by `gen_ladder.py`, and `vref_top.sp` joins the blocks for the benches |
| `rtl/` | `vref_trim.sv`, the search and code hold, and `vref_trim_cosim.sv`, its one-vector wrapper for d_cosim |
| `benches/` | the sign-off benches, their shared parts in `lib/`, and `dev/` with the block benches |
| `signoff/` | `vref.toml`, the locked limits and corners, and `pending` |
| `doc/` | `design_review.rst` and the design notes in `notes/` |
| `tests/` | unit tests, their inputs in `cases/`, planted faults in `faults/` |
