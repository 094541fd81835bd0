* 2 mA into 500 Ohm
I1 0 a 2m
R1 a 0 500
.control
op
let va = v(a)
print va >> values.txt
.endc
.end
