.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
vcode0 drive0 vss {vdd*bit0}
vcode1 drive1 vss {vdd*bit1}
vcode2 drive2 vss {vdd*bit2}
vcode3 drive3 vss {vdd*bit3}
vcode4 drive4 vss {vdd*bit4}
rcode0 drive0 code0 10k
rcode1 drive1 code1 10k
rcode2 drive2 code2 10k
rcode3 drive3 code3 10k
rcode4 drive4 code4 10k
