# The search returned the code below the tester voltage

The plan's search returned the highest code whose VREF lies below VTEST, up to one step from the nearest code, and a result of 31 always raised RANGE.

Fix: each trim segment is two equal rhigh units with a half-step tap between them, and the tap tree has a sixth level, so the level shifters carry a six-bit tap index (2 x code + half) and there are eight level shifters. Trial code c is judged at tap c - 1/2, so the search returns the nearest code. RANGE is judged at code 0 and code 31, the span that the coverage row counts as covered. The half taps are selected only during a search.
