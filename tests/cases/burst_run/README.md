# Burst model test run

Written by `tests/cases/burst_cases.py`. It stands in for a run folder of `lorimp.burst` with round figures: 160 pJ of wake, 10 pJ a settled pulse, 2 pF a MIM, 1 nA of standby current, and rails that fall on straight lines from 1.8 V to 1.1, 1.7 and 1.79 V in the 10 us after enable falls.
