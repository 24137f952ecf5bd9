measure_line test deck: VREF of 0.9 V moving 1 mV per volt of VDD per tap step
Vdd vdd 0 3.3
Vtap tap 0 32
Bvref vref 0 V=0.9 + 0.001 * v(tap) * (v(vdd) - 3.3)
Rload vref 0 1k
* The default reltol leaves a behavioural source a few microvolts off its
* value after each sweep step.
.options reltol=1e-7 vntol=1e-10

.control
set num_threads=1
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
set line_sweeps = ( )
let i = 0
while i < 3
  let t = 2 * codes[i]
  alter Vtap = $&t
  dc Vdd 2.97 3.63 0.01
  set line_sweeps = ( $line_sweeps $curplot )
  let i = i + 1
end
.include benches/measure/line.sp
.endc
.end
