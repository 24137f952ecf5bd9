# The model bench lost Newton in a temperature sweep at fast_hot

With the offset calibration in the whole circuit, the model bench's comparison sweep at fast_hot stopped: the sweep of tap 62 over temperature at 2.97 V, which follows the tap 32 sweeps, lost Newton at 35 C, and gmin stepping, source stepping and the transient operating point all failed after it. The same sweep passed when run on its own, and at the other corners, so the failure depended on the state that the previous sweep left. Each `dc temp` sweep started at -40 C from the 125 C solution of the sweep before it, with six level shifters to flip to the new tap.

An operating point at the corner's own temperature after the new tap and supply did not cure it on its own. Sweeping the same points in 5 C steps did, at three times the cost. So did a pull-down that holds the comparator's enabled supply (TS) at ground while EN is low, which would have changed the comparator for a simulator's sake.

Fix: the shared sweep of `benches/trim.py`, which the model bench also runs, takes an operating point at the corner's temperature after each change of tap and supply, and then sweeps from the end of the range nearer to that temperature, downwards at fast_hot. The figures are still printed from -40 C up (`tests/test_trim_sweep.py`).
