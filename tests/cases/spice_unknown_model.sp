* diode of a model that is not defined
V1 a 0 1
R1 a k 1k
D1 k 0 nomodel
.control
op
let vk = v(k)
print vk >> values.txt
.endc
.end
