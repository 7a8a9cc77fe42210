odd_damp impedance between the two bases at 60 GHz, terminal wiring included

* Both ends sit at the base bias through chokes. A 1 A test current goes in
* at a and out at b, so v(a) - v(b) is the impedance between them.
vbias bias 0 0.87
lchoke_a bias a 1u
lchoke_b bias b 1u
itest b a dc 0 ac 1
xdamp a b 0 odd_damp

.control
op
ac lin 3 59e9 61e9
let z = v(a) - v(b)
let r = real(z)
let x = imag(z)
meas ac r_ab_ohm find r at=60e9
meas ac x_ab_ohm find x at=60e9
.endc
.end
