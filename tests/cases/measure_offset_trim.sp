measure_offset_trim test deck: 13.0 mV over codes 0 to 64 and 12.6 mV over codes 64 to 127
Vcode code 0 0
Bpad pad 0 V=0.8899 + pwl(v(code), 0, 0.0130, 64, 0, 127, -0.0126)
Vinn inn 0 0.8899
Rpad pad 0 1k
* The default reltol leaves a behavioural source a few microvolts off its
* value after each sweep step.
.options reltol=1e-7 vntol=1e-10

.control
set num_threads=1
dc Vcode 0 127 0.25
.include benches/measure/offset_trim.sp
.endc
.end
