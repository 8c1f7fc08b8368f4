power bench: supply power with the clock running
* ==============================================================================
* power.sp  Macro supply current over a clocked transient
* ==============================================================================

.include $ROOT/netlist/cachet_track.spice
.include $ROOT/benches/fixture.sp

* mid codes, before trim
.param ofs5=1 ofs4=0 ofs3=0 ofs2=0 ofs1=0 ofs0=0
.param gain4=1 gain3=0 gain2=0 gain1=0 gain0=0

* full-scale 484.375 MHz input
Vlevel level 0 DC 0 SIN(0 0.2 484.375e6)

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

save i(Vsup) v(vcc) v(inp) v(inn)
tran 5p 10n
meas tran isup avg i(Vsup) from=2n to=10n
meas tran vsup avg v(vcc) from=2n to=10n
let power = 1e3 * isup * vsup
let current = 1e3 * isup
echo "supply_ma = $&current"
echo "power_mw = $&power"
set wr_singlescale
set wr_vecnames
wrdata power_pins.txt v(inp) v(inn)
.endc
.end
