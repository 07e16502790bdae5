* RC low-pass whose ac wrdata output is tests/cases/ac_rc_wrdata.txt
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
.control
ac dec 2 1k 1meg
wrdata ac.txt v(b) i(v1)
.endc
.end
