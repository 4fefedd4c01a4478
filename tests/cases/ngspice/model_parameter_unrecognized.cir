* warning case: a model parameter the diode model does not have
v1 a 0 dc 1
r1 a b 1k
.model dd d is=1e-14 foo=2
d1 b 0 dd
.control
op
let vb = v(b)
echo IRTAD vb $&vb
echo IRTAD_END
.endc
.end
