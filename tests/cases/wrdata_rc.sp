rc low-pass written with wrdata, source of the wrdata_rc_* cases
v1 in 0 dc 0 ac 1 pwl(0 0 1n 0 2n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 0.5n 4n
wrdata wrdata_rc_tran.txt v(in) v(out)
ac dec 2 1e6 1e9
wrdata wrdata_rc_ac.txt v(out) v(in)
set wr_singlescale
wrdata wrdata_rc_ac_single.txt v(out) v(in)
.endc
.end
