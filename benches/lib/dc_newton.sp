* DC NEWTON OPTIONS
* Whole-circuit DC points often fail in Newton from the last point and are
* found by dynamic gmin stepping (at ss and -40 C nearly every code of a
* sweep). The short sweep iteration limit and noopiter send such a point to
* gmin stepping at once instead of after 500 wasted iterations. The tight
* reltol holds VREF within 1 uV of the converged value after gmin stepping;
* with the default it was left up to 0.56 mV off (doc/notes/dc-bench-time.md).
.options reltol=1e-6 itl2=20 noopiter
