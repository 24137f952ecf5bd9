resistor units: resistance of one unit of each kind, for the mismatch centring

* UNITS AT 1 UA
* Units as drawn in R1, the R2 base and the trim segments; a trim step is
* two segment units in series.
Irsil 0 rsil 1u
XRsil rsil 0 0 rsil w=1u l=200u
Irhigh 0 rhigh 1u
XRhigh rhigh 0 0 rhigh w=2u l=0.75u
Isegment 0 segment 1u
XRsegment segment 0 0 rhigh w=2u l=0.6u
Istep 0 step 1u
XRstep1 step half 0 rhigh w=2u l=0.6u
XRstep2 half 0 0 rhigh w=2u l=0.6u

.control
set num_threads=1
op
let r_rsil = v(rsil) / 1u
let r_rhigh = v(rhigh) / 1u
let r_segment = v(segment) / 1u
let r_step = v(step) / 1u
echo "rsil_ohm = $&r_rsil"
echo "rhigh_ohm = $&r_rhigh"
echo "segment_ohm = $&r_segment"
echo "step_ohm = $&r_step"
.endc
.end
