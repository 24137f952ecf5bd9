measure_loop test deck: a loop gain of -0.25 at low frequency, falling above 480 Hz
* With the loop closed, NG is driven by Eamp (gain 0.75) through R1 and
* loaded by R2, C2 and R3, so T = -0.75 G1 / (G1 + G2 + jwC2 + G3), which is
* -0.25 at DC for 1 kOhm each; the largest magnitude is at 1 Hz.
Vloop ng g4 DC 0 AC 0
Iinj 0 ng DC 0 AC 0
Eamp amp 0 g4 0 0.75
R1 amp ng 1k
R2 ng 0 1k
C2 ng 0 1u
R3 g4 0 1k

.control
set num_threads=1
alter @vloop[acmag] = 1
ac dec 20 1 1g
alter @vloop[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
.include benches/measure/loop.sp
.endc
.end
