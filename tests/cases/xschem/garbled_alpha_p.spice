* Testbench output with a garbled alpha_p
R1 a 0 1k
I1 0 a 1m
.control
op
echo alpha_p = 0.98x
.endc
.end
