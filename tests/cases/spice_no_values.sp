* operating point that prints nothing
V1 a 0 1
R1 a 0 1k
.control
op
.endc
.end
