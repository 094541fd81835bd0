* resistor line short of a node
V1 a 0 1
R1 a 0 1k
R2 a 1k
.control
op
let va = v(a)
print va >> values.txt
.endc
.end
