* LOOP CORE
* The loop with its opening points as ports: RET and FWD split IN1 between the divider and
* stage 1, and FB1/INN1 and FB2/INN2 split each stage's own feedback. Every bench opens the
* loop here, and himsa joins the points.
.subckt himsa_core VDD VSS SNS OUT TRIM0 TRIM1 TRIM2 TRIM3 DIVSEL RET FWD FB1 INN1 FB2 INN2
Xbias VDD VSS PB NB VCM bias
Xdivider SNS RET VCM SENSE DIVSEL VSS divider
Xdrive OUT2 SNS CTRL CORR PB VCM VDD VSS drive
Xservo SENSE CORR PB NB VDD VSS servo
Xlevel OUT2 CTRL PB NB VDD VSS level
Xstage1 FWD INN1 OUT1 FB1 TRIM0 TRIM1 TRIM2 TRIM3 PB NB VDD VSS gain_stage
Xhighpass OUT1 IN2 VCM VSS highpass
Xstage2 IN2 INN2 OUT2 FB2 TRIM0 TRIM1 TRIM2 TRIM3 PB NB VDD VSS gain_stage
Xbuffer OUT2 OUT PB NB VDD VSS buffer
Xclamp SNS VDD VSS clamp

* WIRE ESTIMATES
Cw_out1 OUT1 VSS 15f
Cw_out2 OUT2 VSS 25f
Cw_vcm VCM VSS 40f
.ends himsa_core

.subckt himsa VDD VSS SNS OUT TRIM0 TRIM1 TRIM2 TRIM3 DIVSEL
Xcore VDD VSS SNS OUT TRIM0 TRIM1 TRIM2 TRIM3 DIVSEL IN1 IN1 FB1 FB1 FB2 FB2 himsa_core
.ends himsa
