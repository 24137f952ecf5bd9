# Timestep too small at the latch decision

About 1 run in 20 of the comparator bench stopped with "timestep too small" at the instant the latches flip. The default charge tolerance `chgtol` of 1e-14 C is coarse for femtofarad latch nodes, and it also moved the latch delay by up to a quarter.

Fix: transient benches use `.options method=gear reltol=1e-4 chgtol=1e-16`. That gave no failure in 40 runs, and 1e-17 gives the same figures.
