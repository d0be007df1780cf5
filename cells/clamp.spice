.subckt clamp SNS VDD VSS

* HIGH CLAMP
* One schottky_nbl1 cell drops 0.43 V at 44 uA and 0 C. A dantenna of the same capacitance
* (2 um2) drops 3 V there, and even one of 64 um2 (52 fF) drops 1 V.
xd_high SNS VDD VSS schottky_nbl1 Nx=1 Ny=1 $ metal on SNS, its well on VDD, so its flicker returns to VDD

* LOW CLAMP
* A grounded-gate NMOS, drain on SNS. Below VSS, SNS becomes its source and the channel carries
* the step's current: 0.42 V at 44 uA at ss and 0 C, 0.31 V at ff and 70 C. A schottky cell
* here would have its well, the base of the kit's parasitic pnp, on SNS, and the kit's flicker
* model then gives about 30 mV per root Hz at 1 Hz into 190 kohm; this device gives about 1 uV.
* L 0.5 um: the halo makes the threshold lower than at 0.13 um (at 10 um, 0.38 V against 0.48 V).
* W 6 um: 3.9 fF of overlap and drain junction at SNS, and 30 nA of leakage at ff and 70 C.
xm_low SNS VSS VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

.ends clamp
