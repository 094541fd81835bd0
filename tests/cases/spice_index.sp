* an AC vector of two points read at index 2, which ngspice clamps to 1 with a warning
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1p
.control
ac dec 1 1e9 10e9
let past = real(v(b)[2])
print past > values.txt
.endc
.end
