* DC SWEEPS OF THE WHOLE CIRCUIT
* Inner nodes of the tap tree between two open switches hang on leakage
* alone, which is near singular at -40 C. 1 TOhm to ground on every node
* moves VREF by 30 uV at tt. Only the DC benches take it: in the transient
* start-up benches it stalled the time step at the pad's ESD diodes.
.options rshunt=1e12
