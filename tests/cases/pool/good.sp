* made up for tests/pool.test: a divider's operating point
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
print v(b)
.endc
.end
