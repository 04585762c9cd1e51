noise: input-referred current noise of the converter, normal mode

.include controls.inc
.include converter.inc
iin 0 we dc -5p ac 1

* ngspice's KLU solver gives wrong noise here
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(vout) iin dec 20 0.05 2k
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
