.subckt servo SENSE CORR PB NB VDD VSS

* TARGET
xr_upper VDD upper VSS rhigh w=0.5e-6 l=110e-6 $ 300 kohm units, 1 uA at 1.2 V
xr_middle upper lower VSS rhigh w=0.5e-6 l=110e-6 $ unit
xr_lower lower VSNS VSS rhigh w=0.5e-6 l=110e-6 $ unit
xr_target VSNS VSS VSS rhigh w=0.5e-6 l=110e-6 $ unit
xc_target VSNS VSS cap_cmim w=36.5e-6 l=36.5e-6 $ 2 pF, 350 kHz with the 225 kohm tap

* ERROR AMPLIFIER
xm_tail tail PB VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ tens of nA from PB, sets the crossover
xm_sense TUNE SENSE tail tail sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 um2 for a few mV of offset
xm_target mirror VSNS tail tail sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xm_sense
xm_mirror mirror mirror VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, so the load adds little offset
xm_mirror_out TUNE mirror VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xm_mirror

* INTEGRATOR
* 1.5 Mohm puts a zero at 21 kHz, near the pole of SNS against C0 and R_B at regulation. A quarter
* of C_INT goes to VDD, so TUNE comes up with the supply at VSNS, where the correction is near
* zero. Started from VSS it would sink the whole range from SNS during the start-up.
xr_zero TUNE zero VSS rhigh w=0.5e-6 l=550e-6 $ 1.5 Mohm
xc_int_top zero VDD cap_cmim w=29e-6 l=29e-6 $ 1.26 pF, a quarter of C_INT
xc_int_bottom zero VSS cap_cmim w=50e-6 l=50e-6 $ 3.75 pF

* CORRECTION
* TUNE against VSNS steers 6 uA between CORR and VSS, and the sink takes 3 uA back from CORR, so
* the drive's mirror copies -3 to +3 uA onto SNS. The mirror cannot go below zero, so at a share
* of 0.1 the sourcing side ends near -2.4 uA.
xm_steer_tail steer_tail PB VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 6 uA from PB at 2.5 uA/um
xm_steer_in CORR TUNE steer_tail steer_tail sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ L 1 against the drain step between CORR and VSS
xm_steer_out VSS VSNS steer_tail steer_tail sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xm_steer_in
xm_sink CORR NB VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 3 uA from NB, half the steered tail

* WIRE ESTIMATES
c_tune TUNE VSS 3f
c_steer_tail steer_tail VSS 3f
.ends servo
