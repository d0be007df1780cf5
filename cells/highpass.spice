.subckt highpass IN OUT VCM VSS

* 1.0 pF series, top plate on OUT to keep the bottom-plate load on the driven side
XChp OUT IN cap_cmim w=25.75e-6 l=25.75e-6
* 4.8 kohm: a 30 MHz corner with C_HP and the next stage's input. It cuts the loop gain below the
* band, where the sensor is C0 alone, and its 34 deg of lead at fp is taken back by the drive's
* low-pass, both rppd and cmim so that they track.
XRhp OUT return VSS rppd w=1e-6 l=18.1e-6

* LOCAL RETURN
* R_HP carries the full signal current, so it returns to a local 10 pF that keeps it off VCM.
XCret1 return VSS cap_cmim w=58e-6 l=58e-6
XCret2 return VSS cap_cmim w=58e-6 l=58e-6
* 20 kohm to VCM: 0.8 MHz with the local capacitor
XRiso return VCM VSS rppd w=0.5e-6 l=39.1e-6

* WIRE ESTIMATES
Cw_out OUT VSS 8f
Cw_in IN VSS 30f
Cw_return return VSS 10f
.ends highpass
