Phase margin of the drawn gain stage alone in its own loop, every trim code and divider setting
.include cells/bias.spice
.include cells/divider.spice
.include cells/highpass.spice
.include cells/drive.spice
.include cells/level.spice
.include cells/servo.spice
.include cells/buffer.spice
.include bench/sensor_models.spice
.include bench/fixtures.spice

* The extracted stage is opened at FB/INN. It sees the source impedance of stage 1 (the
* divider on a 721-plate sensor, as in stage_pm) and the load of stage 1 in the loop, the
* high-pass into a second stage's input. The second stage closes its own loop and carries what
* stage 2 carries: the drive into a sensor, the amplitude detector and the buffer.

* SUPPLY AND STATIC PINS
Vsup vsrc 0 dc {vdd}
Rsup vsrc vdd 0.5
Et0 t0s 0 vdd 0 0
Et1 t1s 0 vdd 0 0
Et2 t2s 0 vdd 0 0
Et3 t3s 0 vdd 0 0
Ed ds 0 vdd 0 0
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rd ds d 1k
Xbias vdd 0 pb nb vcm bias

* SOURCE
* no drive on the source side, so SENSE goes to VCM and holds SNS there
Xsource_divider source_sns inp vcm vcm d 0 divider
Xsource_fixture source_sns source_top sensor_fixture
Xsource_sensor source_top sensor_721

* STAGE UNDER TEST
Xdut inp inn out fb t0 t1 t2 t3 pb nb vdd 0 gain_stage
Vinj inn fb dc 0 ac 0
Iinj 0 fb dc 0 ac 0

* LOAD
Xhighpass out in2 vcm 0 highpass
Xnext in2 inn2 out2 inn2 t0 t1 t2 t3 pb nb vdd 0 gain_stage
Xload_drive out2 load_sns ctrl corr pb vcm vdd 0 drive
Xload_servo load_sense corr pb nb vdd 0 servo
Xload_level out2 ctrl pb nb vdd 0 level
Xload_buffer out2 load_out pb nb vdd 0 buffer
Cload_out load_out 0 2p
Xload_divider load_sns load_in vcm load_sense d 0 divider
Xload_fixture load_sns load_top sensor_fixture
Xload_sensor load_top sensor_721

.control
let divsel = 0
while divsel < 2
  let code = 0
  while code < 16
    alter @et0[gain] = code - 2*floor(code/2)
    alter @et1[gain] = floor(code/2) - 2*floor(code/4)
    alter @et2[gain] = floor(code/4) - 2*floor(code/8)
    alter @et3[gain] = floor(code/8)
    alter @ed[gain] = divsel
    set tag = d{$&divsel}c{$&code}
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 50 1meg 20g
    wrdata stage_{$tag}_v.txt v(inn) v(fb) i(vinj)
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 50 1meg 20g
    wrdata stage_{$tag}_i.txt v(inn) v(fb) i(vinj)
    let code = code + 1
  end
  let divsel = divsel + 1
end
echo "settings = 32"
.endc
.end
