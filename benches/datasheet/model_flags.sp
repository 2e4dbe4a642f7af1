AGAVE terminal voltages of every transistor, at the signal peaks or with one route closed

.param vc=0.3 route=0 standby=0
.include ../../cells/agave.spice
.include ../stage_fixture.spice
vvc vc_source 0 {vc}

* CONTROL LINES
* Route 0 is normal operation. Routes other than 5 float the amplifier, as the controller does.
.param forced = {(route > 0.5) * (abs(route - 5) > 0.5)}
vroute1 ctl_route1 0 {(route == 1) * vddd}
vroute2 ctl_route2 0 {(route == 2) * vddd}
vroute3 ctl_route3 0 {(route == 3) * vddd}
vroute4 ctl_route4 0 {(route == 4) * vddd}
vroute5 ctl_route5 0 {(route == 5) * vddd}
vroute6 ctl_route6 0 {(route == 6) * vddd}
vroute7 ctl_route7 0 {(route == 7) * vddd}
vamp_off ctl_amp_off 0 {forced * vddd}

* STANDBY
* With standby = 1 pd is high, the bias opens ibias and the bench's source rests at its compliance.
vpd ctl_pd 0 {standby * vddd}

* INPUTS
* In normal operation the inputs are held at the peaks of 1 Vpp differential output, one polarity
* after the other, which the 1 kHz signal reaches well below the pole. While a route is read they
* sit at the common mode.
.param swing = {(route < 0.5) * 62.5m}
.csparam swing={swing}
vinp inp_source 0 dc 0.6
vinn inn_source 0 dc 0.6
rinp inp_source inp 100
rinn inn_source inn 100

* TESTER
* Parked at 0 V through 1 kOhm in normal operation. While a route is closed, tfl sits at 0.6 V and
* 50 nA is forced into tfh, one polarity after the other.
.param tester_level = {(route > 0.5) * 0.6}
.param tester_r = {(route > 0.5) ? 100g : 1k}
vtester tester_cm 0 {tester_level}
rtfl tfl tester_cm 1k
rtfh tfh tester_cm {tester_r}
rtsh tsh tester_cm {tester_r}
rtsl tsl tester_cm {tester_r}
iforce 0 tfh dc 0
.csparam force={forced * 50n}

xdut vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl
+ ctl_route1 ctl_route2 ctl_route3 ctl_route4 ctl_route5 ctl_route6 ctl_route7 ctl_amp_off ctl_pd agave_core

.control
set num_threads=1
listing e > flags_netlist

* ONE POLARITY
let input_p = 0.6 + swing
let input_n = 0.6 - swing
alter vinp dc = $&input_p
alter vinn dc = $&input_n
alter iforce dc = $&force
op
print all > flags_nodes_plus

* THE OTHER
alter vinp dc = $&input_n
alter vinn dc = $&input_p
let reverse = -force
alter iforce dc = $&reverse
op
print all > flags_nodes_minus
print v(outp) v(outn) v(tfh) v(tfl)
.endc
.end
