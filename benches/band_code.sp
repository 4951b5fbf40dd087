* a fixed band code
vband7 band7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vband6 band6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vband5 band5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vband4 band4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vband3 band3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vband2 band2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
