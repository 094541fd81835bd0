* diode on 1 V through 1 kOhm
V1 a 0 1
R1 a k 1k
D1 k 0 dsmall
.model dsmall d is=1e-14
.control
op
let vd = v(k)
print vd >> values.txt
.endc
.end
