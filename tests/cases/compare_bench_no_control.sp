* bench with no control section
R1 a 0 1k
I1 0 a dc 1m
.op
.end
