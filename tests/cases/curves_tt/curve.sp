curve test deck, written by curves_cases.py
.control
alter vvctrl dc = 0
tran 1p 2.55e-07 0 500p
wrdata curve_1.txt v(out)
destroy all
alter vvctrl dc = 0.9
tran 1p 2.55e-07 0 500p
wrdata curve_2.txt v(out)
destroy all
.endc
.end
