sfdr bench: 64 held samples of a 484.375 MHz tone at -1 dBFS
* ==============================================================================
* sfdr.sp  Coherent 64-sample spectrum at 484.375 MHz
* ==============================================================================

.include $ROOT/netlist/cachet_track.spice
.include $ROOT/benches/fixture.sp

* mid codes, before trim
.param ofs5=1 ofs4=0 ofs3=0 ofs2=0 ofs1=0 ofs0=0
.param gain4=1 gain3=0 gain2=0 gain1=0 gain0=0

* -1 dBFS: 0.178 V peak differential at the pins
.param frequency=484.375e6
Vlevel level 0 SIN(0 0.17825 {frequency})

.control
set num_threads=1
* drive calibration: pin difference equal to v(level)
alter vcal dc=0.05
op
let drive_scale = 0.05 / (v(inp) - v(inn))
alterparam drive = $&drive_scale
alter vcal dc=0
reset

save v(outp) v(outn) v(xdut.trkp)
tran 5p 95.6n
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt v(outp) v(outn) v(xdut.trkp)
.endc
.end
