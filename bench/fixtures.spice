* BENCH FIXTURES
* Static pins follow the supply through 1 kohm, as a driver on the supply would.
.subckt static_pins VDD TRIM0 TRIM1 TRIM2 TRIM3 DIVSEL code=0 divsel=0
Et0 t0 0 VDD 0 {code - 2*floor(code/2)}
Et1 t1 0 VDD 0 {floor(code/2) - 2*floor(code/4)}
Et2 t2 0 VDD 0 {floor(code/4) - 2*floor(code/8)}
Et3 t3 0 VDD 0 {floor(code/8) - 2*floor(code/16)}
Ed d 0 VDD 0 {divsel}
Rt0 t0 TRIM0 1k
Rt1 t1 TRIM1 1k
Rt2 t2 TRIM2 1k
Rt3 t3 TRIM3 1k
Rd d DIVSEL 1k
.ends static_pins

* Supply ramp from 0 V over 1 us through 0.5 ohm
.subckt supply_ramp VDD level=1.2
Vramp src 0 pwl(0 0 1u {level})
Rsrc src VDD 0.5
.ends supply_ramp
