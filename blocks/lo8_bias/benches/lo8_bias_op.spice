* lo8_bias_op -- DC outputs of the bias cell. Placeholders: <corner_libs> <params> <netlists> <vdd> <iref> <temp>
{corner_libs}
.include {params}
{netlists}
.temp {temp}
VDD VDD 0 {vdd}
IREF VDD IREF {iref}
X1 VDD 0 IREF VBG VBT lo8_bias
.control
op
let vbg = v(VBG)
let vbt = v(VBT)
let ivdd = -i(VDD)
print vbg vbt ivdd
quit
.endc
.end
