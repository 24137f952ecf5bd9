* DEVICE UNDER TEST
* Whole reference with the tester pad on VTEST and the next stage on VREF.
Xpad vtest_source vtest vdd 0 bench_pad
Xdut vdd vddl 0 vref vtest set0 set1 set2 set3 set4 set5 clr0 clr1 clr2 clr3 clr4 clr5
+ ckset ckclr enset enclr calset calclr oset0 oset1 oset2 oset3 oset4 oset5 oset6
+ oclr0 oclr1 oclr2 oclr3 oclr4 oclr5 oclr6 cmp ready vref_top
Xload vref 0 bench_load
