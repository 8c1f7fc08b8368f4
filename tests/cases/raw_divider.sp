raw_divider: ramp into a 1k and 3k divider
* ==============================================================================
* raw_divider.sp  Ramp into a resistive divider, raw files
* ==============================================================================

V1 in 0 PWL(0 0 1n 1)
R1 in mid 1k
R2 mid 0 3k
.control
set num_threads=1
tran 0.25n 1n
write raw_tran_binary.raw
dc V1 0 1 0.25
write raw_dc_binary.raw
ac lin 1 1k 1k
write raw_ac_binary.raw
set filetype=ascii
setplot tran1
write raw_tran_ascii.raw
setplot dc1
write raw_dc_ascii.raw
.endc
.end
