* static trim pins at .param code
vc0 c0_s 0 {vddd*(floor(code/1)-2*floor(code/2))}
vc1 c1_s 0 {vddd*(floor(code/2)-2*floor(code/4))}
vc2 c2_s 0 {vddd*(floor(code/4)-2*floor(code/8))}
vc3 c3_s 0 {vddd*(floor(code/8)-2*floor(code/16))}
vc4 c4_s 0 {vddd*(floor(code/16)-2*floor(code/32))}
vc5 c5_s 0 {vddd*(floor(code/32)-2*floor(code/64))}
