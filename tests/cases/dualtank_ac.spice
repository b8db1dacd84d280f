* passive dual tank, per side (half circuit), ideal elements: test case for eqs. (1)/(2)/(5)
* Placeholders: <L1> <C1> <L2> <C2> <Cx> <fstart> <fstop>
IIN 0 D dc 0 ac 1
L1 D 0 {L1}
C1 D 0 {C1}
C2 D C {C2}
L2 C 0 {L2}
CX C 0 {Cx}
* a large resistor keeps the DC matrix regular without loading the tank
RD D 0 1e12
RC C 0 1e12
.control
ac lin 20001 {fstart} {fstop}
let zd = v(D)
let g = real(v(C)/v(D))
* parallel resonance of the drain node: Im(1/Z) crosses zero with the impedance peaking
let yi = imag(1/zd)
meas ac f_res when yi=0 cross=LAST
meas ac g_res find g at=f_res
quit
.endc
.end
