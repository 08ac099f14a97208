* sequencer's code input, held at the parameter code_in
.func code_bit(n) {floor(code_in / pow(2, n)) - 2 * floor(code_in / pow(2, n + 1))}
vcode0 code_source0 0 {vddl * code_bit(0)}
vcode1 code_source1 0 {vddl * code_bit(1)}
vcode2 code_source2 0 {vddl * code_bit(2)}
vcode3 code_source3 0 {vddl * code_bit(3)}
vcode4 code_source4 0 {vddl * code_bit(4)}
vcode5 code_source5 0 {vddl * code_bit(5)}
vcode6 code_source6 0 {vddl * code_bit(6)}
vcode7 code_source7 0 {vddl * code_bit(7)}
