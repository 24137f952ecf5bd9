# VTEST fed VDD through the ESD diode

The first benches held VTEST at the chosen VREF from time zero. While VDD ramps from 0 V, the pad's diode to VDD is then forward-biased through the 1 kOhm probe resistor, so the probe feeds the rail and the start-up no longer begins from a dead chip. A tester does not drive a pin of an unpowered part.

Fix: the tester drives VTEST only once VDD is up (step 2 of the tester procedure). The start-up, brownout and iq benches hold the probe at 0 V, and the search benches apply the tester voltage from 11 to 12 us, after the 10 us VDD ramp.
