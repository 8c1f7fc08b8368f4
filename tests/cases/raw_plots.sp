raw_plots: AC, DC and transient plots in one batch rawfile
* ==============================================================================
* raw_plots.sp  Three plots in one batch rawfile
* ==============================================================================

V1 in 0 PWL(0 0 1n 1) AC 1
R1 in mid 1k
R2 mid 0 3k
.ac lin 1 1k 1k
.dc V1 0 1 0.5
.tran 0.5n 1n
.end
