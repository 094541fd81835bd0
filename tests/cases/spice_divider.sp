* 1 V across 1 kOhm, and a 1 kOhm divider
V1 a 0 1
R1 a 0 1k
V2 c 0 1
R2 c b 1k
R3 b 0 1k
.control
op
let current = -i(v1)
print current >> values.txt
let half = v(b)
print half >> values.txt
.endc
.end
