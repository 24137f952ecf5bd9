* CHOSEN VREF
* The trim target and tester voltage of every bench.
.param vref_target = 0.890

* values for the .control blocks
.csparam vref_target = {vref_target}
.csparam vdd = {vdd}
.csparam vdd_logic = {vdd_logic}
