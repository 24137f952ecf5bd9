* Small netlist for the R1 unit count: two rsil and three rhigh units in
* vref_core, one dummy of each with both ends on VSS, and a second subckt
* whose resistors must not count.

.subckt vref_ladder A B VSS
X1 A B VSS rsil l=0.2m w=1u
X2 B VSS VSS rhigh l=0.75u w=2u
.ends vref_ladder

.subckt vref_core VDD VSS A C
X1 a r1 VSS rsil l=0.2m w=1u
X2 r1 r2 VSS rsil l=0.2m w=1u
X3 VSS VSS VSS rsil l=0.2m w=1u
X4 r2 r3 VSS rhigh l=0.75u w=2u
X5 r3 r4 VSS rhigh l=0.75u w=2u
X6 r4 c VSS rhigh l=0.75u w=2u
X7 vss VSS VSS rhigh l=0.75u w=2u
X8 c c VSS VSS sg13_hv_nmos w=120u l=1.2u
.ends vref_core
