.subckt divider SNS IN VCM SENSE DIVSEL VSS

* CAPACITIVE DIVIDER
* C_D1 and C_D2 of 73.5 fF, the least cmim, load SNS by about 42 fF with the stage input, a pull
* of about -300 ppm. Bottom plates face SNS and VSS, so IN sees only top plates.
XCd1 IN SNS cap_cmim w=7e-6 l=7e-6
XCd2 IN VSS cap_cmim w=7e-6 l=7e-6
* C_D1X of 73.5 fF lifts the ratio by about 1.4 when DIVSEL is high
XCd1x select SNS cap_cmim w=7e-6 l=7e-6
* 2 x 2 um: 1 kohm at 0.68 V of drive (slow), under 1 deg at 45 MHz against C_D1X; the shared inner drain faces IN
Xsw IN DIVSEL select VSS sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2 as=1.36e-12 ad=0.76e-12 ps=9.36e-6 pd=4.76e-6

* DC RETURNS
* 0.97 Mohm rhigh carries SNS's DC to the servo at SENSE; 1.3% of the sensor peak conductance
XRsns SNS SENSE VSS rhigh w=0.5e-6 l=300e-6
* 0.2 pF holds SENSE at AC ground at fp (18 kohm against 0.97 Mohm), and its pole at 0.8 MHz
* stays well above the servo's crossover
XCsense SENSE VSS cap_cmim w=11.5e-6 l=11.5e-6
* 1 Mohm rhigh: 1 MHz corner with the divider, so its lead at fp is about 1 deg and drifts little
XRin IN VCM VSS rhigh w=0.5e-6 l=309e-6
* 500 kohm keeps the open switch's node at VCM, so its junction never forward-biases
XRhold select VCM VSS rhigh w=0.5e-6 l=154e-6

* WIRE ESTIMATES
Cw_sns SNS VSS 15f
Cw_in IN VSS 5f
Cw_select select VSS 3f
Cw_bottom SNS VSS 15f
.ends divider
