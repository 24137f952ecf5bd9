measure_band_noise test deck: a 10 kOhm resistor's thermal noise
* 4kTR at 27 C is 1.6576e-16 V^2/Hz. Weighted by one pole at 1 MHz from
* 10 Hz to 100 MHz it integrates to 4kTR fc (atan(100) - atan(1e-5)),
* 2.5872e-10 V^2, or 0.016085 mV rms.
Vbias in 0 dc 0 ac 1
R1 in out 10k
R2 out 0 1e15 noisy=0

.control
set num_threads=1
noise v(out) Vbias dec 50 10 100meg
setplot noise1
let band_pole_hz = 1e6
.include benches/measure/band_noise.sp
.endc
.end
