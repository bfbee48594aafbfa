* made up for tests/pool.test: a resistor with an unknown parameter
V1 a 0 1
R1 a 0 onek
.control
op
.endc
.end
