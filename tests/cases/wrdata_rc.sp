* wrdata_rc.sp  first-order RC for the wrdata reader test
.option num_threads=1
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10meg
let gdb = db(v(out))
wrdata wrdata_rc.txt gdb
.endc
.end
