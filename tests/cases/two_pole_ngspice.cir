two_pole_ngspice: makes two_pole_ngspice.txt for tests/test_margin.py (here: ngspice -b two_pole_ngspice.cir)
* A test input, not a bench: ideal R, C and a unity buffer give T = 1000 / ((1 + jf/1 kHz) (1 + jf/500 kHz)).
v1 in 0 dc 0 ac 1000
r1 in a 1k
c1 a 0 {1/(2*3.14159265358979*1k*1k)}
e1 b 0 a 0 1
r2 b out 1k
c2 out 0 {1/(2*3.14159265358979*1k*500k)}
.control
set num_threads=1
ac dec 20 1 1g
let tre = real(v(out))
let tim = imag(v(out))
wrdata two_pole_ngspice.txt tre tim
.endc
.end
