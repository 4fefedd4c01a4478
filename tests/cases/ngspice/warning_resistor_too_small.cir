* warning case: a zero-ohm resistor
v1 a 0 dc 1
r1 a b 0
r2 b 0 1k
.control
op
let vb = v(b)
echo IRTAD vb $&vb
echo IRTAD_END
.endc
.end
