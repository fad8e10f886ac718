probe test bench
XDUT  n1 n2 bias 0  top
