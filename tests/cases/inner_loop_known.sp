Known single-ended loop for the inner-loop probes: two poles, 1 kOhm out, resistive feedback

* AMPLIFIER
ep1 a1 0 sum 0 -1000
r1 a1 a2 1k
c1 a2 0 {1/(6.283185307*1k*1e4)}
ep2 b1 0 a2 0 1
r2 b1 b2 1k
c2 b2 0 {1/(6.283185307*1k*20e6)}
ep3 b3 0 b2 0 1
ro b3 amp_out 1k

* FEEDBACK AND LOAD
rf out sum 40k
ri sum 0 10k
rl out 0 20k

* PROBES
vprobe out amp_out dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
set wr_singlescale
alter @vprobe[acmag] = 1
ac dec 100 1k 1g
wrdata loop_out_v v(amp_out) v(out) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1k 1g
wrdata loop_out_i v(amp_out) v(out) i(vprobe)
.endc
.end
