* Nearly floating node: the second candidate prints 2e11 V with no warning and exits 0

.param rn = 1k
I1 0 n 0.2m
R1 n 0 {rn}
V1 a 0 0.5
R2 a 0 1k

.control
set num_threads=1
echo kasol candidate 0 begin
op
echo kasol candidate nodes begin
print all
echo kasol candidate nodes end
let vn = v(n)
print vn
echo kasol candidate 0 end
echo kasol candidate 1 begin
alterparam rn = 1e15
reset
op
echo kasol candidate nodes begin
print all
echo kasol candidate nodes end
let vn = v(n)
print vn
echo kasol candidate 1 end
.endc
.end
