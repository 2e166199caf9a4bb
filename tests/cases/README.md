# Test cases

The `trim_*.csv` maps are generated: tests/test_trim.py writes each of them, with the same
content every time, before it reads it back. The `lint/` netlists are written by hand.
