ladder_codes bench: VREF at each of the 32 codes through the drawn ladder, selects held ideal
.include circuits/vref_core.sp
.include circuits/vref_startup.sp
.include circuits/vref_ladder.sp
.include benches/lib/parts.sp
.include benches/lib/target.sp
.include benches/lib/shunt.sp

* CORE, START-UP AND LADDER
* As in vref_top. The tap tree's selects come from ideal sources at the
* level shifters' output levels, so the DC sweep has no latch to flip and
* converges without gmin stepping on the ladder's wire resistances.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd_logic}
Xcore vdd 0 pg ng ng ltop lbot vref_core
Xstartup vdd vddl 0 pg ng por ready vref_startup
Xladder ltop lbot vref sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 0 vref_ladder
Xload vref 0 bench_load
Cw_pg pg 0 15f

* TAP SELECTS
* Tap index (2 x code + half) in volts on TAP.
Vtap tap 0 32
Bsel0 sel0 0 V={vdd}*(floor(v(tap)/1+0.25)-2*floor(v(tap)/2+0.125))
Bsel1 sel1 0 V={vdd}*(floor(v(tap)/2+0.125)-2*floor(v(tap)/4+0.0625))
Bsel2 sel2 0 V={vdd}*(floor(v(tap)/4+0.0625)-2*floor(v(tap)/8+0.03125))
Bsel3 sel3 0 V={vdd}*(floor(v(tap)/8+0.03125)-2*floor(v(tap)/16+0.015625))
Bsel4 sel4 0 V={vdd}*(floor(v(tap)/16+0.015625)-2*floor(v(tap)/32+0.0078125))
Bsel5 sel5 0 V={vdd}*(floor(v(tap)/32+0.0078125)-2*floor(v(tap)/64+0.00390625))
Bselb0 selb0 0 V={vdd}-v(sel0)
Bselb1 selb1 0 V={vdd}-v(sel1)
Bselb2 selb2 0 V={vdd}-v(sel2)
Bselb3 selb3 0 V={vdd}-v(sel3)
Bselb4 selb4 0 V={vdd}-v(sel4)
Bselb5 selb5 0 V={vdd}-v(sel5)

.nodeset v(pg)={vdd-0.8} v(ng)=1.1 v(ltop)=0.95 v(lbot)=0.5
+ v(xcore.pcb)={vdd-0.9} v(xcore.nc)={vdd-1.1}
.options itl1=300 itl2=200

* SHEET RESISTANCES
.csparam rhigh_sheet = {rsh_rhigh}
.csparam rsil_sheet = {rsh_rsil}

.control
set num_threads=1
dc Vtap 0 62 2
echo "rhigh_sheet_ohm = $&rhigh_sheet"
echo "rsil_sheet_ohm = $&rsil_sheet"
.include benches/measure/codes.sp
.endc
.end
