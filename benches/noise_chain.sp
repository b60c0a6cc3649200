noise_chain: feedback path and detector edges, for their jitter

.param f0=5e9 swing=0.4

.options klu method=trap
.tran 2p {stop} {release} 2p

.control
set filetype=binary
run
write noise_chain.raw
.endc
.end
