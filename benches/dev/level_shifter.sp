level shifter flip delay, idle current, hold and preset
.options method=gear reltol=1e-4

* SUPPLIES
* VDD ramps from 0 with VDDL off, then VDDL drops out from 21 to 25 us with Q high.
VDD VDD 0 pwl(0 0 10u {vdd})
VDDL VDDL 0 pwl(0 0 13u 0 14u {vdd_logic} 21u {vdd_logic} 22u 0 25u 0 26u {vdd_logic})

* POWER-ON RESET
* PRE follows VDD until 12 us and pulses again at 28 us while Q is high.
VPRE PRESRC 0 pwl(0 0 10u {vdd} 12u {vdd} 12.005u 0 28u 0 28.005u {vdd} 28.5u {vdd} 28.505u 0)
RPRE PRESRC PRE 10k

* LOGIC INPUTS
* The CLR pulse at 23 us arrives while VDDL is off and must not reach the latch.
VSETIN SETSRC 0 pwl(0 0 16u 0 16.0002u {vdd_logic} 16.2u {vdd_logic} 16.2002u 0 20u 0 20.0002u {vdd_logic} 20.2u {vdd_logic} 20.2002u 0)
VCLRIN CLRSRC 0 pwl(0 0 17u 0 17.0002u {vdd_logic} 17.2u {vdd_logic} 17.2002u 0 23u 0 23.0002u {vdd_logic} 23.2u {vdd_logic} 23.2002u 0)
RSETIN SETSRC SETA 1k
RCLRIN CLRSRC CLRA 1k
XBUFSET SET SETA VDDL 0 sg13g2_buf_1
XBUFCLR CLR CLRA VDDL 0 sg13g2_buf_1

* DEVICE UNDER TEST
XDUT VDD VDDL 0 SET CLR PRE Q QB vref_level_shifter

* LOAD
* 64 tree switch gates on each output, channels held at a mid tap voltage
VTAP TAP 0 1.1
XLOADQ TAP Q TAP 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 64 switch gates
XLOADQB TAP QB TAP 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 64 switch gates
CWQ Q 0 30f $ wire load
CWQB QB 0 30f $ wire load

.control
set num_threads=1
save v(q) v(qb) v(set) v(clr) v(vdd) v(vddl) i(vdd)
tran 10n 29u

* PRESET AT POWER-UP
meas tran q_preset find v(q) at=11.9u
meas tran qb_preset find v(qb) at=11.9u

* FLIP DELAYS
meas tran supply find v(vdd) at=15u
meas tran logic find v(vddl) at=15u
let half_supply = supply/2
let half_logic = logic/2
meas tran set_q trig v(set) val=$&half_logic rise=1 td=15u targ v(q) val=$&half_supply rise=1 td=15u
meas tran set_qb trig v(set) val=$&half_logic rise=1 td=15u targ v(qb) val=$&half_supply fall=1 td=15u
meas tran clr_q trig v(clr) val=$&half_logic rise=1 td=15u targ v(q) val=$&half_supply fall=1 td=15u
meas tran clr_qb trig v(clr) val=$&half_logic rise=1 td=15u targ v(qb) val=$&half_supply rise=1 td=15u
let delay_set_ns = 1e9*max(set_q, set_qb)
let delay_clr_ns = 1e9*max(clr_q, clr_qb)
echo "delay_set_ns = $&delay_set_ns"
echo "delay_clr_ns = $&delay_clr_ns"

* IDLE CURRENT
meas tran idle_high avg i(vdd) from=16.6u to=16.9u
meas tran idle_low avg i(vdd) from=18.5u to=19.5u
let idle_na = 1e9*max(abs(idle_high), abs(idle_low))
echo "idle_na = $&idle_na"

* HOLD WITH VDDL OFF
meas tran q_hold find v(q) at=24.9u
meas tran qb_hold find v(qb) at=24.9u
meas tran q_return find v(q) at=27.9u

* PRESET IN OPERATION
meas tran q_preset_again find v(q) at=28.9u
meas tran qb_preset_again find v(qb) at=28.9u
.endc
.end
