# Model parameters read as NaN in Icarus

The first parameter reader of `model/vref_model.sv` matched each name with a `case` on a string. Icarus 13 compiles that, but at run time it reports "VVP ERROR" on standard error for every line, exits 0 and leaves the parameters at zero, so every VREF of the model came out as NaN. The reader also counted lines rather than names, so a missing or repeated parameter would have passed.

Fix: the names are matched in a loop over a string array, every scalar and every tap must appear exactly once, and a comment line is skipped. The Icarus benches (`benches/icarus.py`) now fail on any text that vvp writes to standard error, on a FATAL or ERROR line and on a non-zero exit.
