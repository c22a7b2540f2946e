* resistor divider: 1 V over two equal 1k resistors gives 0.5 V
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
print v(b)
.endc
.end
