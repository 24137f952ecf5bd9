# Trim step drifted 10.6% over temperature

With a 48% rsil share in R1 and the R2 base, the rhigh trim step still rose 10.6% from -40 to 125 C, because R1 had almost no temperature coefficient while the PTAT current rose.

Fix: a 60% rsil share (14 rsil and 21 rhigh units in R1, 32 and 48 in the R2 base) gives R1 a positive TC that cancels most of the PTAT rise. The step now moves +3 to +6% over temperature.
