parallel rlc tank driven by a 1 A ac current, 500 ohm, 440 nH, 9 pF
iin 0 t ac 1
r1 t 0 500
l1 t 0 440n
c1 t 0 9p

.control
set num_threads=1
set filetype=binary
ac lin 4001 40e6 140e6
write rlc.raw v(t)
.endc
.end
