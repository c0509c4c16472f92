* ==============================================================================
* channel.sp    whole channel spinning: offset, ripple and supply current
* ==============================================================================

.param field_mt = 0

.include $ROOT/benches/models/hall_plate.spice
.include $ROOT/benches/models/coil.spice
.include $ROOT/benches/models/fixture.spice
.include $ROOT/benches/models/sequencer.spice
.include $ROOT/circuits/channel.spice

* power-up: the sequencer holds reset until 20 us
Vdd    vdd   0  pwl(0 0 10u {vdd})
Vddl   vddl  0  pwl(0 0 10u {vddl})

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

Xphase vddl 0 sense1 sense2 bias demod ripple1 ripple2 settle fast spinning_phases

* ------------------------------------------------------------------------------
* Sensors and load
* ------------------------------------------------------------------------------

Vfield field 0  {field_mt}
Xplate plate_a plate_b plate_c plate_d field hall_plate
Vha    hall_a plate_a 0
Vhb    hall_b plate_b 0
Vhc    hall_c plate_c 0
Vhd    hall_d plate_d 0
Xcoil  coil_p coil_n field coil
Xload  out_p out_n adc_load

* gain-match trim at the nominal code 64
Xdut   vdd 0 vddl sense1 sense2 bias demod ripple1 ripple2 settle fast
+      0 0 0 0 0 0 vdd
+      hall_a hall_b hall_c hall_d coil_p coil_n out_p out_n channel

* XSPICE devices make ngspice cut trtol to 1, which nearly doubles the steps.
* cshunt puts 1 fF from every node to ground, a floor below what any drawn
* node carries. It is kept out of settle runs and operating points, where it
* moved the servo's pseudo-resistor nodes.
.options method=gear xtrtol=7 cshunt=1e-15

.control
set num_threads=1
set wr_singlescale
save v(out_p) v(out_n) i(Vdd) i(Vddl) i(Vha) i(Vhb) i(Vhc) i(Vhd) v(settle) v(fast) v(vddl)
+ v(xdut.voh_p) v(xdut.voh_n) v(xdut.amp_p) v(xdut.amp_n) v(xdut.inv_p) v(xdut.inv_n)
tran 200n 1.625m 0 1u uic
rusage trantime tranpoints
let output = v(out_p) - v(out_n)
let supply = -i(Vdd) - i(Vddl)
let plate = (abs(i(Vha)) + abs(i(Vhb)) + abs(i(Vhc)) + abs(i(Vhd))) / 2
let voh = v(xdut.voh_p) - v(xdut.voh_n)
let ccia = v(xdut.amp_p) - v(xdut.amp_n)
let inverting = v(xdut.inv_p) - v(xdut.inv_n)
wrdata channel.txt output supply plate v(settle) v(fast) v(vddl) voh ccia inverting
.endc

.end
