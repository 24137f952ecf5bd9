# Deck measurements that passed on bad input

When the measurements in the decks' `.control` blocks were moved into `benches/measure/` and given tests, several printed a plausible figure from a missing or garbled input:

- codes: a sweep of 31 or 33 codes, or a NaN, gave steps and coverage, because an index past the end of a vector only warns and `vecmax` passes over a NaN.
- line: point 33 of each sweep was taken as 3.3 V whatever the sweep, so a sweep from 2.0 V read 12.033 instead of 11.229 in the test; a NaN was skipped.
- search: a missing fifth comparator clock reused the fourth edge's `meas` result and printed a kick, and a code bit at half rail was read as a bit.
- settle, start-up final error and loop margin: a NaN gave a figure.

Cause: ngspice keeps the old value of a failed `meas` and skips NaN in its vector functions.

Fix: each shared measurement checks its input first (length, finite values, the 3.3 V point found on each sweep, every clock edge measured afresh, flags within 10% of a rail) and otherwise leaves its figures unset, so their `echo` fails and signoff voids the run. The benches' figures at tt were identical to the last digit before and after.
