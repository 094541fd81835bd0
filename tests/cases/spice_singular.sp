* current into a capacitor alone: no DC path, so the matrix is singular
I1 0 a 1m
C1 a 0 1p
.control
op
let va = v(a)
print va >> values.txt
.endc
.end
