* Divider with a known answer: 3 V across 1 kOhm over r2 gives 2 V at r2 = 2 kOhm.
vs top 0 3
xdiv top out divider
.control
op
let vout = v(out)
print vout
.endc
