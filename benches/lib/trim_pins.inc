.include trim_code.inc

* TRIM PINS
xt0 trim0 t0 static_pin
xt1 trim1 t1 static_pin
xt2 trim2 t2 static_pin
xt3 trim3 t3 static_pin
xt4 trim4 t4 static_pin
