Port loads and a matched attenuator for S-parameter signs
* ------------------------------------------------------------------
* ports.cir  Two loads and a 6 dB pi pad from 50 ohm
* ------------------------------------------------------------------

* every source is 2 V open circuit behind 50 ohm, so S11 = v - 1

* 25 ohm load
vlow   slow   0   ac 2
rslow  slow   plow 50
rlow   plow   0   25

* 100 ohm load
vhigh  shigh  0   ac 2
rshigh shigh  phigh 50
rhigh  phigh  0   100

* pad driven at port 1
vfwd   sfwd   0   ac 2
rsfwd  sfwd   f1  50
rf1    f1     0   150.476
rfs    f1     f2  37.352
rf2    f2     0   150.476
rlfwd  f2     0   50

* pad driven at port 2
vrev   srev   0   ac 2
rsrev  srev   r2  50
rr2    r2     0   150.476
rrs    r1     r2  37.352
rr1    r1     0   150.476
rlrev  r1     0   50

.options num_threads=1
.ac lin 3 1meg 901meg
.end
