Known two-pole loop for the double-injection formula
.param gain=100

* amplifier: -gain, a pole at 159 kHz, 1 kohm out
e1 m1 0 0 y {gain}
r1 m1 m 1k
c1 m 0 1n
e2 o 0 m 0 1
ro o x 1k

* forward side: 1 kohm and 1 nF, a pole at 318 kHz with ro
rb y 0 1k
cb y 0 1n

* cut, as in the loop benches
vinj y tie dc 0 ac 1
vsense tie x dc 0
iinj 0 tie dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 1e9
let vx_re = real(v(tie))
let vx_im = imag(v(tie))
let vy_re = real(v(y))
let vy_im = imag(v(y))
wrdata voltage.txt vx_re vx_im vy_re vy_im
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1e9
let ix_re = real(i(vsense))
let ix_im = imag(i(vsense))
let iy_re = real(-i(vinj))
let iy_im = imag(-i(vinj))
wrdata current.txt ix_re ix_im iy_re iy_im
.endc
.end
