* operating point without a solution: v(a) = v(a)^2 + 1 has no real root
R1 a 0 1k
B1 a 0 V = v(a)*v(a) + 1
.control
op
let va = v(a)
print va >> values.txt
.endc
.end
