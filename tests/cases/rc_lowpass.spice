RC low-pass behind a 50 ohm source, pole at 100.1 kHz
* The 75 ohm termination gives S11 = 0.2 (-13.98 dB) and V(board) = 0.6 Vs,
* so the gain-2 buffer makes the low-frequency gain over Vs/2 exactly 2.4 (7.60 dB).

vs src 0 dc 0 ac 1
rs src board 50
rt board 0 75
ebuffer drive 0 board 0 2
r1 drive out 1k
c1 out 0 1.59n

.ac lin 2000 1k 1meg

.control
set num_threads=1
.endc
.end
