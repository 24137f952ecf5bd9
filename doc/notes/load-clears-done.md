# DONE stayed high after a field load

After a search, a field load (LOAD with CODE_IN) replaced the code but left DONE and RANGE as the search had set them. A tester or a system reading the outputs then saw a finished search with a code that the search never returned. The logic bench found it (case load_over_search_end).

Fix: a field load also clears DONE and RANGE. The case now checks DONE low after the load, and it fails on the logic without the fix.
