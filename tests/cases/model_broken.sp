broken deck: reads a vector that no analysis wrote
V1  top 0  1
R1  top mid 1k
R2  mid 0   1k
.control
op
let ratio = v(nowhere) / v(top)
print ratio
.endc
.end
