measure_codes test deck: VREF of 0.850 V plus 4 mV a code
Vtap tap 0 0
Bvref vref 0 V=pwl(v(tap), 0, 0.850, 62, 0.974)
Rload vref 0 1k
* The default reltol leaves a behavioural source a few microvolts off its
* value after each sweep step.
.options reltol=1e-7 vntol=1e-10
.csparam vref_target = 0.890

.control
set num_threads=1
dc Vtap 0 62 2
.include benches/measure/codes.sp
.endc
.end
