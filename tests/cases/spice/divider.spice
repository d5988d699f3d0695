.subckt divider top out
r1 top out 1k
r2 out 0 {r2}
.ends divider
