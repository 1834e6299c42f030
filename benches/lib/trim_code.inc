* TRIM CODE
* Bits of the code parameter as VDD levels on t0 to t4.
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
