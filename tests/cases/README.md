# Measurement test traces

Every file here is written by `make_cases.py` in this folder (`python3 tests/cases/make_cases.py`). They are small ngspice `wrdata` traces: two Gaussian monocycles of 235 ps duration in both polarities, one cut off in the middle of its pulse, one with an unparsed value and one with a short row.
