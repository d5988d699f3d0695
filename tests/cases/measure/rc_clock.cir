* Clock edge through an RC, written as a wrdata record
vsrc src 0 pulse(0 1.8 10n 1n 1n 49n 100n)
r1 src x 1k
c1 x 0 1p
.control
tran 2n 120n
let drive = v(src)
let clk = v(x)
set wr_singlescale
set wr_vecnames
wrdata rc_clock.dat drive clk
.endc
.end
