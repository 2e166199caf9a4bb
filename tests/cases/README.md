# Test cases

The `trim_*.csv` maps are generated: tests/test_trim.py writes each of them, with the same
content every time, before it reads it back. The `lint/` netlists are written by hand. The `trim_rtl/`
testbench of the trim sequencer is written by hand too; tests/test_trim_rtl.py writes its
pattern table from leotap/patterns.py at each run.
