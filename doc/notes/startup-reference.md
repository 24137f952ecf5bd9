# Start-up reference fell back to an unsettled transient

The start-up benches take the conducting code-16 VREF from an operating point. At ss, 125 C and 2.97 V Newton, gmin stepping and source stepping all failed, with a singular matrix at nodes of the R2 base, and ngspice fell back to a transient operating point that returned VREF of 0.170 V. The transient itself ended at 0.930 V, so final_error read 100%. startup_forced at slow_cold relied on the same fallback.

The same runs showed a second fragility. Once the core and the ladder lost their estimated wire loads, the 10 us supply ramp stopped with "timestep too small" at the pad's ESD diode, at tt and at slow_cold. A tenfold tighter current tolerance (abstol 1e-13) cured both, and a 0.1 fF shunt capacitance on every node (cshunt) cured tt alone. `benches/lib/transient.sp` holds both for every transient bench.

Fix: with the tighter tolerance, the start-up benches can take the 1 TOhm node shunts of the DC sweeps (`benches/lib/shunt.sp`), which had stalled their transients before. The reference operating point then converges at once (0.930 V at ss, 125 C, 2.97 V), and so does the transient's own operating point of startup_forced at slow_cold, which had also fallen back. No start-up run at the corners or at the crossings of `doc/crossings.md` reports 'Transient op started'.
