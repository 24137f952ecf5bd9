# READY stayed high while VDD was collapsed

READY was first the inverse of POR, buffered into the 1.2 V domain. When VDD dropped to 0.3 V with VDDL up, POR fell with VDD, so READY read high while the core and the level shifters had no supply. The logic then believed its code was held, and did not drive it again when VDD returned.

Fix: READY is a VDDL-domain buffer of the start-up's running node XB (hv inverter, then a 1.2 V inverter). XB is high only while VDD is up and the core conducts, so READY falls both when the core stops and when VDD collapses. The brownout bench prints deep_ready_fell for the 0.3 V drop (project row brownout_deep_ready) and the VREF error 128 us after it (brownout_deep).
