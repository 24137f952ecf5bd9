* TRIM LOGIC UNDER CO-SIMULATION
* The bench drives clk_in, rst_in, trim_in, load_in and code_in0 to code_in4
* at 1.2 V levels. READY and CMP enter through a kit buffer each, as they
* would enter the synthesised logic.
.model trim_logic d_cosim simulation="$ROOT/build/cosim/vref_trim_cosim.so"
.model logic_in adc_bridge in_low={0.4*vdd_logic} in_high={0.6*vdd_logic} rise_delay=0.1n fall_delay=0.1n
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=0.2n t_fall=0.2n

Xbufcmp cmp_in cmp vddl 0 sg13g2_buf_1
Xbufready ready_in ready vddl 0 sg13g2_buf_1

Ainputs [clk_in cmp_in ready_in code_in4 code_in3 code_in2 code_in1 code_in0 load_in trim_in rst_in]
+ [dclk dcmp dready dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0 dload dtrim drst] logic_in
Alogic [dclk dcmp dready dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0 dload dtrim drst]
+ [dvalid drange ddone dcode4 dcode3 dcode2 dcode1 dcode0 denclr denset dckclr dckset
+  dclr5 dclr4 dclr3 dclr2 dclr1 dclr0 dset5 dset4 dset3 dset2 dset1 dset0
+  doffset6 doffset5 doffset4 doffset3 doffset2 doffset1 doffset0
+  doclr6 doclr5 doclr4 doclr3 doclr2 doclr1 doclr0 doset6 doset5 doset4 doset3 doset2 doset1 doset0
+  dcalclr dcalset] trim_logic
Aoutputs [dset0 dset1 dset2 dset3 dset4 dset5 dclr0 dclr1 dclr2 dclr3 dclr4 dclr5 dckset dckclr denset denclr]
+ [lset0 lset1 lset2 lset3 lset4 lset5 lclr0 lclr1 lclr2 lclr3 lclr4 lclr5 lckset lckclr lenset lenclr] logic_out
Xdrivers vddl 0 lset0 lset1 lset2 lset3 lset4 lset5 lclr0 lclr1 lclr2 lclr3 lclr4 lclr5 lckset lckclr lenset lenclr
+ set0 set1 set2 set3 set4 set5 clr0 clr1 clr2 clr3 clr4 clr5 ckset ckclr enset enclr bench_drivers
Acaloutputs [dcalset dcalclr doset0 doset1 doset2 doset3 doset4 doset5 doset6
+  doclr0 doclr1 doclr2 doclr3 doclr4 doclr5 doclr6]
+ [lcalset lcalclr loset0 loset1 loset2 loset3 loset4 loset5 loset6
+  loclr0 loclr1 loclr2 loclr3 loclr4 loclr5 loclr6] logic_out
Xcaldrivers vddl 0 lcalset lcalclr loset0 loset1 loset2 loset3 loset4 loset5 loset6
+ loclr0 loclr1 loclr2 loclr3 loclr4 loclr5 loclr6
+ calset calclr oset0 oset1 oset2 oset3 oset4 oset5 oset6 oclr0 oclr1 oclr2 oclr3 oclr4 oclr5 oclr6 bench_cal_drivers

* tester-side flags, observed only
Aflags [dvalid drange ddone dcode4 dcode3 dcode2 dcode1 dcode0
+  doffset6 doffset5 doffset4 doffset3 doffset2 doffset1 doffset0]
+ [valid range done code4 code3 code2 code1 code0
+  offset6 offset5 offset4 offset3 offset2 offset1 offset0] logic_out
