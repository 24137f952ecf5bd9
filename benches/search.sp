search bench: whole circuit trims VREF to the tester voltage
.include circuits/vref_top.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/dut.sp
.include benches/lib/logic.sp

* SUPPLIES AND TESTER
Vdd vdd 0 PWL(0 0 10u {vdd})
Vddl vddl 0 PWL(0 0 12u 0 14u {vdd_logic})
* tester voltage applied once VDD is up
Vtest vtest_source 0 PWL(0 0 11u 0 12u {vref_target})

* TESTER LOGIC INPUTS
Vclk clk_in 0 PULSE(0 {vdd_logic} 0.5u 5n 5n 495n 1u)
Vrst rst_in 0 PWL(0 0 15.2u 0 15.21u {vdd_logic})
Vtrim trim_in 0 PWL(0 0 16.2u 0 16.21u {vdd_logic} 18.2u {vdd_logic} 18.21u 0)
Vload load_in 0 0
Vcode4 code_in4 0 0
Vcode3 code_in3 0 0
Vcode2 code_in2 0 0
Vcode1 code_in1 0 0
Vcode0 code_in0 0 0

.include benches/lib/transient.sp
.control
set num_threads=1
let vl = vdd_logic / 2
let vmid = vdd / 2
save v(vref) v(vtest_source) v(xdut.clk) v(done) v(range) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20n 52u 0 20n

* RESULT, 4 us after DONE
meas tran t_done when v(done)=$&vl rise=1
let t_meas = t_done + 4u
meas tran vref_final find v(vref) at=$&t_meas
meas tran vtest_final find v(vtest_source) at=$&t_meas
let error = abs(vref_final - vtest_final) / vtest_final * 100
meas tran c4 find v(code4) at=$&t_meas
meas tran c3 find v(code3) at=$&t_meas
meas tran c2 find v(code2) at=$&t_meas
meas tran c1 find v(code1) at=$&t_meas
meas tran c0 find v(code0) at=$&t_meas
meas tran rng find v(range) at=$&t_meas
let result_code = 16 * (c4 gt vl) + 8 * (c3 gt vl) + 4 * (c2 gt vl) + 2 * (c1 gt vl) + (c0 gt vl)
let range_flag = rng gt vl

* KICK AT EACH DECISION
* VREF 5 ns ahead of each comparator clock edge against its extremes in
* the 300 ns that follow.
let kick = 0
let n = 1
while n <= 5
  meas tran t_edge when v(xdut.clk)=$&vmid rise=$&n
  let t_before = t_edge - 5n
  let t_after = t_edge + 300n
  meas tran v_before find v(vref) at=$&t_before
  meas tran v_high max v(vref) from=$&t_edge to=$&t_after
  meas tran v_low min v(vref) from=$&t_edge to=$&t_after
  let k_up = abs(v_high - v_before)
  let k_down = abs(v_before - v_low)
  if k_up gt kick
    let kick = k_up
  end
  if k_down gt kick
    let kick = k_down
  end
  let n = n + 1
end
let kick_mv = kick * 1000
let t_done_us = t_done * 1e6
echo "t_done_us = $&t_done_us"
echo "vref_v = $&vref_final"
echo "error_pct = $&error"
echo "code = $&result_code"
echo "range = $&range_flag"
echo "kick_mv = $&kick_mv"
.endc
.end
