* A loop with a known gain: y -> G1 -> n1 (10k || 15.9n) -> G2 -> x (10k || 15.9p),
* x -> probe -> y (1 MOhm load). Negative feedback, T(0) = 10 * 1e-3 * (10k || 1M) = 99.01,
* poles at 1.00 kHz and 1.01 MHz.
G1 n1 0 y 0 1m
R1 n1 0 10k
C1 n1 0 15.9n
G2 0 x n1 0 1m
R2 x 0 10k
C2 x 0 15.9p
Rin y 0 1meg
Vi x y dc 0 ac 1
Ii 0 x dc 0 ac 0
.control
ac dec 40 1 1e9
alter @ii[acmag] = 1
alter @vi[acmag] = 0
ac dec 40 1 1e9
let br = real(ac1.v(x))
let bi = imag(ac1.v(x))
let cr = real(ac2.i(vi))
let ci = imag(ac2.i(vi))
wrdata known_loop.txt br bi cr ci
.endc
.end
