* ==============================================================================
* noise.sp    channel noise with the switches held in phase 1
* ==============================================================================

.include $ROOT/benches/models/hall_plate.spice
.include $ROOT/benches/models/coil.spice
.include $ROOT/benches/models/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/channel.spice

Vdd    vdd   0  {vdd}
Vddl   vddl  0  {vddl}
Xphase vddl 0 sense1 sense2 bias demod ripple1 ripple2 settle held_phases

* field in mT, so the input-referred density comes out in mT/rtHz
Vfield field 0  dc 0 ac 1
Xplate hall_a hall_b hall_c hall_d field hall_plate
Xcoil  coil_p coil_n field coil
Xload  out_p out_n adc_load

Xdut   vdd 0 vddl sense1 sense2 bias demod ripple1 ripple2 settle
+      0 0 0 0 0 0 vdd
+      hall_a hall_b hall_c hall_d coil_p coil_n out_p out_n channel

.control
set num_threads=1
noise v(out_p, out_n) Vfield dec 20 50 2meg
setplot noise1
set filetype=ascii
write noise.raw
.endc

.end
