# Loop probe first measured the mirror diode

The loop-gain probe was first placed in the mirror gate line. There it measured the local loop of the PMOS diode (|T| near 9e4), not the self-biased loop that sets the current.

Fix: `Vloop` now opens the line from the M5 diode (NG) to the M4 gate. The `loop` bench injects voltage through it and current into NG and combines the two runs (double injection), which gives T/(1+T) = V(NG) - I(Vloop).
