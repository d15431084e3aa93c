RC step and AC response for the raw file reader
* ------------------------------------------------------------------
* rc_step.cir  1 kohm and 1 nF, tau 1 us
* ------------------------------------------------------------------

* step at 10 ns, 1 ns edge
vin   in   0   pulse(0 1 10n 1n 1n 1 2) ac 1
r1    in   out 1k
c1    out  0   1n

.options num_threads=1
.tran 1n 3u 0 2n
.ac   lin 3 79.577472k 238.732415k
.end
