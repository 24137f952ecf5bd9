* TRANSIENT OPTIONS
* The default charge tolerance is coarse for femtofarad latch nodes
* (doc/notes/timestep.md). The start-up ramp stopped with "timestep too
* small" at the pad's ESD diode at tt and at slow_cold once the core lost
* its estimated wire loads; a tenfold tighter current tolerance cured both,
* and a 0.1 fF shunt on every node, inner model nodes included, cured tt
* alone. Both are kept: the shunt is far below the wiring capacitance of
* any drawn node.
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 cshunt=1e-16
