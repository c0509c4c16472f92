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
* Newton alone does not find the operating point, so a short pseudo-transient
* with steps fine enough for the level shifters leads it there
optran 0 0 0 10n 50u 0
* The ccia's virtual grounds have no DC path but its pseudo-resistors with
* settle low, and the pseudo-transient can stop short of the real operating
* point. Then the ccia inputs sit away from its outputs or the inverting stage
* is driven apart, and the bench writes no data.
op
let error_p = abs(v(xdut.xccia.vgp) - v(xdut.amp_p))
let error_n = abs(v(xdut.xccia.vgn) - v(xdut.amp_n))
let ccia_error = (error_p gt error_n) * error_p + (error_p le error_n) * error_n
let inverting_split = abs(v(xdut.inv_p) - v(xdut.inv_n))
echo "note: held operating point, ccia input to output $&ccia_error V, inverting stage split $&inverting_split V"
let held_ok = (ccia_error lt 0.03) * (inverting_split lt 0.5)
if held_ok < 0.5
  echo "error: the held operating point was not found"
else
  noise v(out_p, out_n) Vfield dec 20 50 2meg
  setplot noise1
  set filetype=ascii
  write noise_spectra.txt
end
.endc

.end
