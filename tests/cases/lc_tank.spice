Lossless LC tank at 44.7 MHz, started by an initial current, stepped as the start-up bench steps
* L = 1 uH and C = 1/(w^2 L) for 44.7 MHz. The step is the start-up bench's 149 ps.
L1 top 0 1u ic=1m
C1 top 0 12.6777p
.control
tran 149p 1u 0 149p uic
wrdata lc_tank.txt v(top)
.endc
.end
