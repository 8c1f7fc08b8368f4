vce bench: largest transistor voltages over a clocked full-scale transient
* ==============================================================================
* vce.sp  Device voltages at trim codes 0 and full scale
* ==============================================================================

.include $ROOT/netlist/cachet_track.spice
.include $ROOT/benches/fixture.sp

.param ofs5=0 ofs4=0 ofs3=0 ofs2=0 ofs1=0 ofs0=0
.param gain4=0 gain3=0 gain2=0 gain1=0 gain0=0

* 980 MHz at full scale, 0.2 V peak differential at the pins
Vlevel level 0 DC 0 SIN(0 0.2 980e6)

.control
set num_threads=1
* drive calibration from the pin change that vcal makes, so that the level's
* own value at time zero does not enter
op
let pins_zero = v(inp) - v(inn)
set pins_zero = $&pins_zero
alter vcal dc=0.05
op
let drive_scale = 0.05 / (v(inp) - v(inn) - $pins_zero)
alterparam drive = $&drive_scale
alter vcal dc=0
reset

save all
tran 5p 6n 1n
write vce_code_zero.raw

alterparam ofs5=1
alterparam ofs4=1
alterparam ofs3=1
alterparam ofs2=1
alterparam ofs1=1
alterparam ofs0=1
alterparam gain4=1
alterparam gain3=1
alterparam gain2=1
alterparam gain1=1
alterparam gain0=1
reset
tran 5p 6n 1n
write vce_code_full.raw
.endc
.end
