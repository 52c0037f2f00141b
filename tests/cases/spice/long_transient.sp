* RC charged over a long transient at a fine step
v1 a 0 pulse(0 1 0 1n 1n 1u 2u)
r1 a b 1k
c1 b 0 1n

.control
set num_threads=1
tran 1p 10m
wrdata out.txt v(b)
.endc
.end
