# The logic bench's unit tests failed when run alone

`tests/test_logic_bench.py` loads `benches/logic.py`, which imports the shared Icarus runner from `benches/`. In the whole test run other test modules had already put `benches/` on the module path, so the tests passed there, but `python3 -m unittest tests.test_logic_bench` stopped with a ModuleNotFoundError before any test ran.

Fix: the test module puts `benches/` on the module path itself, as the other tests of bench code do.
