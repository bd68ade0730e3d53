# Test runner: a stale report failed a clean run

tcltest opens its output file for appending, and tests/all.tcl reads that file back to find the
failed cases. After a run with failures, a later run in the same tree with every case passing
still found the old FAILED lines and exited 1. A clean clone never shows it, because `make clean`
removes build/. The runner now deletes the report before tcltest opens it.
