# Curve test run folder

These files are written by `tests/cases/curves_cases.py` (`python3 tests/cases/curves_cases.py`). They stand for a finished run of `lorimp.curves` at one corner: a deck that sets VCTRL to 0 and 0.9 V, and one trace a setting. The first trace holds a 200 ps positive and a 210 ps negative monocycle, and the second a 300 ps positive monocycle and no negative one.
