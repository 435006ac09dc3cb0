# Test cases

Every file here is written by one of the generators in this folder, which you run from the project's root:

| Generator | Files | What they hold |
|---|---|---|
| `python3 tests/cases/make_cases.py` | `monocycle_*.txt`, `truncated.txt`, `garbled.txt`, `ragged.txt` | ngspice `wrdata` traces of two Gaussian monocycles of 235 ps in both polarities, one cut off in the middle of its pulse, one with an unparsed value and one with a short row |
| `python3 tests/cases/burst_cases.py` | `burst_run/`, `burst_*` | a burst run folder with the logs of a one-pulse and a 32-pulse burst of known energies, a failed and a garbled log, and a log of the wrong burst length |
| `python3 tests/cases/curves_cases.py` | `curves_tt/` | a sweep run folder with durations of 200 and 210 ps at VCTRL 0 V and 300 ps with no negative pulse at 0.9 V |
