* Singular operating point: a current into a node with no DC path

I1 0 n 1m
C1 n 0 1p
V1 a 0 1
R1 a 0 1k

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
.endc
.end
