Matched 6.02 dB pi attenuator for the noise-figure check
* gload is a 50 ohm load made from a VCCS, which makes no noise in ngspice.
* Only the source and the attenuator then count at out, as in the definition
* of a two-port's noise figure, and NF is exactly 6.02 dB at 290 K.

vs src 0 dc 0 ac 1
rsource src in 50
rshunt1 in 0 150
rseries in out 37.5
rshunt2 out 0 150
gload out 0 out 0 20m

.temp 16.85
.ac dec 5 1meg 1g
.noise v(out) vs dec 5 1meg 1g

.control
set num_threads=1
.endc
.end
