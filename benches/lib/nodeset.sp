* DC STARTING POINT
* Operating points of the whole circuit start here: the core conducting and
* the comparator's SR latch on one side. Without it Newton lands the idle SR
* latch on its metastable point and gmin stepping fails at slow_cold.
.nodeset v(xdut.pg)={vdd-0.8} v(xdut.ng)=1.1 v(xdut.ltop)=0.95 v(xdut.lbot)=0.5
+ v(xdut.xcore.pcb)={vdd-0.9} v(xdut.xcore.nc)={vdd-1.1}
+ v(xdut.xcomparator.q)=0 v(xdut.xcomparator.qb)={vdd}

* NEWTON LIMITS
* Latches that flip between sweep points, and the operating points of the
* line and start-up benches, need more Newton iterations than the defaults
* of 100 and 50.
.options itl1=300 itl2=200
