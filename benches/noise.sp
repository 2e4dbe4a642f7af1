AGAVE output noise, supply rejection and common-mode rejection at one value of vc

.param vc=0.3
.include ../cells/agave.spice
.include stage_fixture.spice
.include test_pins_parked.spice
vvc vc_source 0 {vc}

* INPUTS
* One common-mode source feeds both 100 Ohm inputs, so that an analysis can name it.
vicm icm 0 dc 0.6 ac 0
rinp icm inp 100
rinn icm inn 100

vctl ctl_low 0 0
xdut vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low agave_core

.control
set num_threads=1
set wr_singlescale

* NOISE, WITH VDD AS THE INPUT
* The sweep runs at 20 points a decade from 10 Hz, so 1 kHz and 100 kHz are points 40 and 80.
* The noise analysis excites only its input source, and onoise over inoise is the gain from vdd
* to the differential output.
alter @vvdd[acmag] = 1
noise v(outp, outn) vvdd dec 20 10 1meg 1
setplot noise1
let f_1k = frequency[40]
let f_100k = frequency[80]
let noise_1k_nv = onoise_spectrum[40]*1e9
let psrr_1k_db = 20*log10(inoise_spectrum[40]/onoise_spectrum[40])
let psrr_100k_db = 20*log10(inoise_spectrum[80]/onoise_spectrum[80])
print f_1k f_100k noise_1k_nv psrr_1k_db psrr_100k_db
wrdata noise_spectrum onoise_spectrum
setplot noise2
let noise_uv = onoise_total*1e6
let snr_db = 20*log10(0.5/sqrt(2)/onoise_total)
print noise_uv snr_db
print all > noise_totals
alter @vvdd[acmag] = 0

* COMMON MODE TO THE DIFFERENTIAL OUTPUT
alter @vicm[acmag] = 1
ac lin 1 1k 1k
let cmrr_1k_db = -db(v(outp) - v(outn))
print cmrr_1k_db
.endc
.end
