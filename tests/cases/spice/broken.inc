* A deck that instantiates a subcircuit nobody defined.
vs top 0 3
xdiv top out nosuchcell
.control
op
print v(out)
.endc
