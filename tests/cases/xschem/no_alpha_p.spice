* Testbench output with no alpha_p
R1 a 0 1k
I1 0 a 1m
.control
op
echo alpha_n = 0.98
.endc
.end
