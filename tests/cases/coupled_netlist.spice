* two-net cell as Magic writes it, with one coupling capacitor
.subckt pair A B VSS
X0 A B VSS rhigh l=0.6u w=2u
C0 A VSS 2f
C1 A B 1.5e-15
C2 B VSS 0.5fF
.ends pair
