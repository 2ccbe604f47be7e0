* Runner test: an instance of a subcircuit that no file defines
Vsupply a 0 0.7
X1 a b NOSUCHCELL
R1 b 0 1k

.control
echo RES_START
op
echo "RES k=0 v=$&v(b)"
.endc
.end
