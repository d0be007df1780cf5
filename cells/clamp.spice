.subckt clamp SNS VDD VSS

* SCHOTTKY CLAMPS
* One schottky_nbl1 cell each way drops 0.43 V at 44 uA and 0 C. A dantenna of the same
* capacitance (2 um2) drops 3 V there, and even one of 64 um2 (52 fF) drops 1 V.
xd_high SNS VDD VSS schottky_nbl1 Nx=1 Ny=1 $ metal on SNS, its well on VDD
xd_low VSS SNS VSS schottky_nbl1 Nx=1 Ny=1 $ well on SNS, adds its well-to-substrate capacitance

.ends clamp
