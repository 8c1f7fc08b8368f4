noise bench: track-mode output noise referred to the input, plus hold kT/C
* ==============================================================================
* noise.sp  Track-mode noise estimate of the whole macro
* ==============================================================================

.include $ROOT/netlist/cachet_track.spice
.include $ROOT/benches/fixture.sp

* mid codes, before trim
.param ofs5=1 ofs4=0 ofs3=0 ofs2=0 ofs1=0 ofs0=0
.param gain4=1 gain3=0 gain2=0 gain1=0 gain0=0

* clock held in track
.param clk_run=0 clk_track=1

* differential AC input at the pins' level
Vlevel level 0 DC 0 AC 1

* Two reference units give this corner's cap_cmim area and edge terms, from
* which the post script sizes the hold capacitors as the netlist draws them.
XCREF_LARGE cref_large 0 cap_cmim w=20u l=20u
XCREF_SMALL cref_small 0 cap_cmim w=5u l=5u
Vcref_large cref_large 0 0
Vcref_small cref_small 0 0

.control
set num_threads=1
op
ac lin 1 1e6 1e6
let gain_in = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
let gain_hold = mag(v(xdut.hp) - v(xdut.hn)) / mag(v(inp) - v(inn))
let gain_in_r = real(gain_in)
let gain_hold_r = real(gain_hold)
echo "gain_lf = $&gain_in_r"
echo "gain_to_hold = $&gain_hold_r"
let c_ref_large = @c.xcref_large.c1[capacitance]
let c_ref_small = @c.xcref_small.c1[capacitance]
echo "c_ref_large = $&c_ref_large"
echo "c_ref_small = $&c_ref_small"
noise v(outp, outn) Vlevel dec 20 1e6 1e10
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
