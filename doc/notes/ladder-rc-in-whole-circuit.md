# The whole-circuit benches took the ladder's wire resistance

Once the ladder's own configuration asked for wire resistance (`parasitics = "rc"` in `signoff/vref_ladder.toml`), `make extracted`, which extracts each drawn block through its own configuration, wrote the rc netlist for the whole-circuit benches too. The ladder's netlist grew from 227 to 3,305 resistors, most of them short pieces of the SEL, SELB and VSS wires to every switch and resistor body. Every whole-circuit bench became about 2.5 times slower: the `noise` deck took 5.7 s against 2.3 s, and the `search` at tt took about 9 minutes on an idle machine, against the 203 s of the bench table. With the offset calibration added, the search at tt ran for 19 minutes and the mismatch samples ran into signoff's time-out.

Fix: the ladder's configuration takes its parasitics from a `[vars]` entry (`rc` by default), and `make extracted` asks for `-D parasitics=c` when it extracts the ladder for `signoff/vref.toml`. The ladder's own rows still run on the rc netlist, which signoff extracts for that configuration's own run.
