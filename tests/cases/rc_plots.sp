raw file cases: a 1k over 3k divider loaded by 1 nF, swept at DC, at AC and at its operating point
v1 in 0 dc 1 ac 1
r1 in out 1k
r2 out 0 3k
c1 out 0 1n

.control
set num_threads=1
dc v1 0 1 0.25
ac dec 2 1k 1meg
op
set appendwrite

* BINARY
setplot dc1
write rc_plots.bin v(in) v(out)
setplot ac1
write rc_plots.bin v(in) v(out)
setplot op1
write rc_plots.bin v(out)

* ASCII
set filetype=ascii
setplot dc1
write rc_plots.ascii v(in) v(out)
setplot ac1
write rc_plots.ascii v(in) v(out)
setplot op1
write rc_plots.ascii v(out)
.endc
.end
