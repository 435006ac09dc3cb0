shaper transfer bench
.include spice/pulse_shaper.spice

* one copy a branch, the idle driver held at AC ground
Vp drivep 0 dc 0 ac 1
Xpositive drivep 0 outp 0 pulse_shaper
Rloadp outp 0 50
Cpadp outp 0 150f

Vn driven 0 dc 0 ac 1
Xnegative 0 driven outn 0 pulse_shaper
Rloadn outn 0 50
Cpadn outn 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 2000 50meg 100g
let positive_re = real(v(outp))
let positive_im = imag(v(outp))
let negative_re = real(v(outn))
let negative_im = imag(v(outn))
wrdata shaper_ac.txt positive_re positive_im negative_re negative_im
.endc
.end
