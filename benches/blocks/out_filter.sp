Output filter alone: its pole with the 2 pF load on each output

* SOURCES
* The op-amp's outputs drive the filter; their output resistance is a few ohms inside the loop.
vss vss 0 0
vinp inp 0 dc 0.6 ac 0.5
vinn inn 0 dc 0.6 ac 0.5 180

* BLOCK AND LOADS
xfilter inp inn outp outn vss out_filter
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1

* POLE
* The -3 dB point of each half, from the response at 1 kHz.
ac dec 200 1k 100meg
let hp = v(outp)/v(inp)
let hn = v(outn)/v(inn)
meas ac gain_p find vdb(outp) at=1k
meas ac gain_n find vdb(outn) at=1k
let corner_p = gain_p - 3.0103
let corner_n = gain_n - 3.0103
meas ac fp when vdb(outp)=corner_p fall=1
meas ac fn when vdb(outn)=corner_n fall=1
let pole_khz = fp/1e3
print pole_khz
let pole_khz = fn/1e3
print pole_khz
.endc
.end
