* Test mode off (TRIM_OVR and TRIM_IN low); the supply stays at the corner's value after its ramp.
vmove vmove 0 0
vcmove vcmove 0 0
vovr ovr 0 0
vti5 ti5 0 0
vti4 ti4 0 0
vti3 ti3 0 0
vti2 ti2 0 0
vti1 ti1 0 0
vti0 ti0 0 0
* THR low: the decision level at the calibrated zero. Pulled down through 1 kOhm, not tied, so that
* a deck may drive the pins with sources of its own (the pattern bench does).
rthr3 thr3 0 1k
rthr2 thr2 0 1k
rthr1 thr1 0 1k
rthr0 thr0 0 1k
