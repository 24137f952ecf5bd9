comparator offset trim bench: threshold at every trim code, calibration switch and idle current

.include circuits/vref_core.sp
.include circuits/vref_startup.sp
.include circuits/vref_ladder.sp
.include circuits/vref_comparator.sp
.include benches/lib/target.sp

* SUPPLIES
* The comparator has rails of its own, so their currents are the
* comparator's alone.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd_logic}
Vcomparator vdd_comparator 0 {vdd}
Vcomparatorl vddl_comparator 0 {vdd_logic}

* CORE BIAS
* The trim's least step is the core current times Rs / 64, so PG comes from
* the core itself, which follows temperature and the resistor corners as on
* the chip. The ladder is held at tap 32 and only loads the core.
Xcore vdd 0 pg ng ng ltop lbot vref_core
Xstartup vdd vddl 0 pg ng por ready vref_startup
Xladder ltop lbot vtap_core 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0 vref_ladder
Cw_pg pg 0 15f

* VTAP BEHIND THE TAP TREE
Vtap tapsource 0 {vref_target}
Rtap tapsource inn 150k
Xctap inn 0 cap_cmim w=25.8u l=25.8u

* TESTER VOLTAGE THROUGH THE PAD
* In the DC sweep Bservo moves VTEST until the preamplifier outputs balance,
* so V(pad) - V(inn) is the threshold. Vloop switches the servo on (1) or
* off (0). The servo is limited to 100 mV with tanh, because a plain gain of
* 1000 let Newton jump to false balances with GP below ground.
Vstep stepnode tapsource dc 0
Vloop loop 0 dc 1
Bservo servo stepnode V=v(loop)*0.1*tanh(1000*(v(xdut.ap)-v(xdut.an))/0.1)
Rtest servo pad 1k
Xcpad pad 0 cap_cmim w=36.5u l=36.5u
Xesdp vdd pad 0 diodevdd_2kv
Xesdn vdd pad 0 diodevss_2kv

* TRIM CODE
* OFS and OFSB decoded from the code in volts on CODE, each through the
* output resistance of a level shifter.
Vcode code 0 dc 64
Bo0 o0 0 V={vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
Bo1 o1 0 V={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
Bo2 o2 0 V={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
Bo3 o3 0 V={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
Bo4 o4 0 V={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
Bo5 o5 0 V={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
Bo6 o6 0 V={vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
Bob0 ob0 0 V={vdd}-v(o0)
Bob1 ob1 0 V={vdd}-v(o1)
Bob2 ob2 0 V={vdd}-v(o2)
Bob3 ob3 0 V={vdd}-v(o3)
Bob4 ob4 0 V={vdd}-v(o4)
Bob5 ob5 0 V={vdd}-v(o5)
Bob6 ob6 0 V={vdd}-v(o6)
Ro0 o0 ofs0 10k
Ro1 o1 ofs1 10k
Ro2 o2 ofs2 10k
Ro3 o3 ofs3 10k
Ro4 o4 ofs4 10k
Ro5 o5 ofs5 10k
Ro6 o6 ofs6 10k
Rob0 ob0 ofsb0 10k
Rob1 ob1 ofsb1 10k
Rob2 ob2 ofsb2 10k
Rob3 ob3 ofsb3 10k
Rob4 ob4 ofsb4 10k
Rob5 ob5 ofsb5 10k
Rob6 ob6 ofsb6 10k

* CALIBRATION, CLOCK AND ENABLE FROM THE LEVEL SHIFTERS
Vcal calsource 0 dc 0
Vcalb calbsource 0 dc {vdd}
Rcal calsource cal 10k
Rcalb calbsource calb 10k
Vclk clocksource 0 dc 0
Rclk clocksource clk 10k
Ven enablesource 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
Ren enablesource en 10k

* DEVICE UNDER TEST
Xdut vdd_comparator vddl_comparator 0 pg pad inn clk en cal calb
+ ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofsb0 ofsb1 ofsb2 ofsb3 ofsb4 ofsb5 ofsb6 out vref_comparator
Xload load out vddl 0 sg13g2_buf_1

.nodeset v(pg)={vdd-0.8} v(ng)=1.1 v(ltop)=0.95 v(lbot)=0.5
+ v(xcore.pcb)={vdd-0.9} v(xcore.nc)={vdd-1.1}
+ v(xdut.q)=0 v(xdut.qb)={vdd}
.options itl1=300 itl2=200
.include benches/lib/shunt.sp
.ic v(xdut.q)=0 v(xdut.qb)={vdd}
.options method=gear reltol=1e-4 chgtol=1e-16
.options klu

.control
set num_threads=1

* THRESHOLD AT EVERY CODE
* Whole codes only. Quarter codes, with the switch gates part way, often
* fell into gmin stepping and took minutes, while each whole code starts
* from the last and converges directly.
dc Vcode 0 127 1
.include benches/measure/offset_trim.sp

* PREAMPLIFIER GAIN AT CODE 64
alter Vloop dc=0
alter Vcode dc=64
dc Vstep -1m 1m 1m
let gain = ((v(xdut.ap)[2] - v(xdut.an)[2]) - (v(xdut.ap)[0] - v(xdut.an)[0]))/(v(pad)[2] - v(pad)[0])
echo "gain = $&gain"
set gain = "$&gain"

* CALIBRATION, VTEST FAR FROM VTAP
* With CAL high the threshold is the preamplifier's imbalance over its gain,
* and must not move with VTEST.
alter Vcal dc=$&vdd
alter Vcalb dc=0
alter Vstep dc=-0.5
op
let cal_low = -1000*(v(xdut.ap) - v(xdut.an))/$gain
echo "cal_low_mv = $&cal_low"
alter Vstep dc=0.5
op
let cal_high = -1000*(v(xdut.ap) - v(xdut.an))/$gain
echo "cal_high_mv = $&cal_high"

* IDLE CURRENT
* An operating point leaves the SR latch metastable with its crowbar current,
* so a short transient from the .ic state holds EN low instead.
alter Vcal dc=0
alter Vcalb dc=$&vdd
alter Vstep dc=0
alter @Ven[pwl] = [ 0 0 1u 0 ]
option noinit
tran 10n 1u
meas tran idle_vdd avg i(Vcomparator) from=0.5u to=1u
meas tran idle_vddl avg i(Vcomparatorl) from=0.5u to=1u
let idle_na = -1e9*(idle_vdd + idle_vddl)
echo "idle_na = $&idle_na"
.endc

.end
