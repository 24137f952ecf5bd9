* NODE SHUNTS
* Inner nodes of the tap tree between two open switches hang on leakage
* alone, which is near singular at -40 C, and the R2 base is singular in
* Newton's first steps at ss, 125 C, 2.97 V. 1 TOhm to ground on every node
* moves VREF by 30 uV at tt. The DC sweeps, the small-signal benches and the
* start-up benches take it; the start-up transients stalled at the pad's ESD
* diodes with it until the current tolerance was tightened
* (benches/lib/transient.sp).
.options rshunt=1e12
