noise_chain: feedback path and detector edges, for their jitter

* The script adds the include lines: corner, cells, benches/package.spice, benches/noise_path.sp
* and the point (f0, swing).

.options method=trap
.tran 2p {stop} {release} 2p

.control
set filetype=binary
run
write noise_chain.raw
.endc
.end
