Known loop for the loop-gain probe: two poles, 1 kOhm out, resistive feedback

* HALF P
ep1 a1p 0 sump 0 -1000
r1p a1p a2p 1k
c1p a2p 0 {1/(6.283185307*1k*1e4)}
ep2 b1p 0 a2p 0 1
r2p b1p b2p 1k
c2p b2p 0 {1/(6.283185307*1k*20e6)}
ep3 b3p 0 b2p 0 1
rop b3p amp_outp 1k
rfp outp sump 40k
rip sump src_p 10k
vsrc_p src_p 0 dc 0 ac 0
rlp outp 0 20k

* HALF N
epn1 a1n 0 sumn 0 -1000
r1n a1n a2n 1k
c1n a2n 0 {1/(6.283185307*1k*1e4)}
en2 b1n 0 a2n 0 1
r2n b1n b2n 1k
c2n b2n 0 {1/(6.283185307*1k*20e6)}
en3 b3n 0 b2n 0 1
ron b3n amp_outn 1k
rfn outn sumn 40k
rin sumn src_n 10k
vsrc_n src_n 0 dc 0 ac 0
rln outn 0 20k

vprobe_p outp amp_outp dc 0 ac 0
vprobe_n outn amp_outn dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

.control
set wr_singlescale
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
ac dec 100 1k 1g
wrdata loop_dm_v v(amp_outp) v(amp_outn) v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(sump) v(sumn)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 180
ac dec 100 1k 1g
wrdata loop_dm_i v(amp_outp) v(amp_outn) v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(sump) v(sumn)
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 0
ac dec 100 1k 1g
wrdata loop_cm_v v(amp_outp) v(amp_outn) v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(sump) v(sumn)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 0
ac dec 100 1k 1g
wrdata loop_cm_i v(amp_outp) v(amp_outn) v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(sump) v(sumn)
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vsrc_p[acmag] = 0.5
alter @vsrc_n[acmag] = 0.5
alter @vsrc_n[acphase] = 180
ac dec 100 1k 1g
wrdata loop_dm_n v(amp_outp) v(amp_outn) v(outp) v(outn) i(vprobe_p) i(vprobe_n) v(sump) v(sumn)
.endc
.end
