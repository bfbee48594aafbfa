* a deck that ngspice rejects: the value of R1 is a word
V1 a 0 1
R1 a 0 onek
.control
op
let s0_i = i(v1)
let s0_v = v(a)
print s0_i s0_v
echo icdr_deck_done
.endc
.end
