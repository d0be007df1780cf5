.subckt servo SENSE CORR PB NB VDD VSS

* TARGET
* VSNS is a quarter of the supply from matched rhigh, 1 uA at 1.2 V
xr_upper VDD upper VSS rhigh w=0.5e-6 l=110e-6
xr_middle upper lower VSS rhigh w=0.5e-6 l=110e-6
xr_lower lower VSNS VSS rhigh w=0.5e-6 l=110e-6
xr_target VSNS VSS VSS rhigh w=0.5e-6 l=110e-6
xc_target VSNS VSS cap_cmim w=36.5e-6 l=36.5e-6

* ERROR AMPLIFIER
* A few nA in weak inversion, so the integrator needs only tens of pF
xm_tail tail PB VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_sense TUNE SENSE tail tail sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_target mirror VSNS tail tail sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_mirror mirror mirror VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_mirror_out TUNE mirror VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INTEGRATOR
* 1.5 Mohm puts a zero at 21 kHz, near the pole of SNS against C0 and R_B at regulation. A quarter
* of C_INT goes to VDD, so TUNE comes up with the supply at VSNS, where the correction is near
* zero. Started from VSS it would sink the whole range from SNS during the start-up.
xr_zero TUNE zero VSS rhigh w=0.5e-6 l=550e-6
xc_int_top zero VDD cap_cmim w=29e-6 l=29e-6
xc_int_bottom zero VSS cap_cmim w=50e-6 l=50e-6

* CORRECTION
* TUNE against VSNS steers 6 uA between CORR and VSS, and the sink takes 3 uA back from CORR,
* so the mirror copies -3 to +3 uA onto SNS
xm_steer_tail steer_tail PB VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xm_steer_in CORR TUNE steer_tail steer_tail sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_steer_out VSS VSNS steer_tail steer_tail sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_sink CORR NB VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* WIRE ESTIMATES
c_tune TUNE VSS 3f
c_steer_tail steer_tail VSS 3f
.ends servo
