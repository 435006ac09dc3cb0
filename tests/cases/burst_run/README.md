# Burst test run

Written by `tests/cases/burst_cases.py`. It stands in for a run folder of `lorimp.burst` with round figures: 10 pJ a settled pulse and 20 pJ for the enable cycle, in bursts of 1 and 32 pulses.
