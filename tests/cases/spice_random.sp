* one draw of the random generator
V1 a 0 1
R1 a 0 1k
.control
op
let draw = sgauss(0)
print draw >> values.txt
.endc
.end
