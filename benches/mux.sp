AGAVE Kelvin reads of each VCFR through the test mux, against its in-circuit value

.param vc=0.3
.include ../cells/agave.spice
.include stage_fixture.spice
vvc vc_source 0 {vc}
.include mux_stimulus.spice

* INPUTS
rinp inp_source inp 100
rinn inn_source inn 100

* TESTER
* tfl is held at 0.6 V; tfh and both sense pins see 100 GOhm to 0.6 V, which holds them
* there while no route is closed.
vtester_cm tester_cm 0 0.6
vtfl tfl tester_cm 0
rtfh tfh tester_cm 100g
rtsh tsh tester_cm 100g
rtsl tsl tester_cm 100g
vrst rst_n 0 pwl(0 0 20u 0 20.01u {vddd})
vtck tck 0 pulse(0 {vddd} 8u 10n 10n 1.99u 4u)
rtdo tdo 0 1meg
vpd pd 0 0

xdut vdd vddd vss inp inn outp outn vc vcm ibias tfh tfl tsh tsl tck tcs_n tdi tdo rst_n pd agave

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(tsh) v(tsl) i(vinp) i(vinn)
save v(xdut.xcore.sump) v(xdut.xcore.sumn) v(xdut.xcore.fbmidp) v(xdut.xcore.fbmidn)
save v(xdut.amp_outp) v(xdut.amp_outn)
tran 0.5u $&t_stop 0 1u

* IN-CIRCUIT VALUES
let across_in_p = v(inp) - v(xdut.xcore.sump)
let across_in_n = v(inn) - v(xdut.xcore.sumn)
let across_f1_p = v(xdut.xcore.sump) - v(xdut.xcore.fbmidp)
let across_f1_n = v(xdut.xcore.sumn) - v(xdut.xcore.fbmidn)
let across_f2_p = v(xdut.xcore.fbmidp) - v(xdut.amp_outp)
let across_f2_n = v(xdut.xcore.fbmidn) - v(xdut.amp_outn)
let current_p = -i(vinp)
let current_n = -i(vinn)
let window_end = t_in_circuit + window
meas tran v_in_p avg across_in_p from=$&t_in_circuit to=$&window_end
meas tran v_in_n avg across_in_n from=$&t_in_circuit to=$&window_end
meas tran v_f1_p avg across_f1_p from=$&t_in_circuit to=$&window_end
meas tran v_f1_n avg across_f1_n from=$&t_in_circuit to=$&window_end
meas tran v_f2_p avg across_f2_p from=$&t_in_circuit to=$&window_end
meas tran v_f2_n avg across_f2_n from=$&t_in_circuit to=$&window_end
meas tran i_p avg current_p from=$&t_in_circuit to=$&window_end
meas tran i_n avg current_n from=$&t_in_circuit to=$&window_end

* KELVIN READS
let sensed = v(tsh) - v(tsl)
let window_end = t_route1_plus + window
meas tran plus1 avg sensed from=$&t_route1_plus to=$&window_end
let window_end = t_route1_minus + window
meas tran minus1 avg sensed from=$&t_route1_minus to=$&window_end
let window_end = t_route2_plus + window
meas tran plus2 avg sensed from=$&t_route2_plus to=$&window_end
let window_end = t_route2_minus + window
meas tran minus2 avg sensed from=$&t_route2_minus to=$&window_end
let window_end = t_route3_plus + window
meas tran plus3 avg sensed from=$&t_route3_plus to=$&window_end
let window_end = t_route3_minus + window
meas tran minus3 avg sensed from=$&t_route3_minus to=$&window_end
let window_end = t_route4_plus + window
meas tran plus4 avg sensed from=$&t_route4_plus to=$&window_end
let window_end = t_route4_minus + window
meas tran minus4 avg sensed from=$&t_route4_minus to=$&window_end
let window_end = t_route6_plus + window
meas tran plus6 avg sensed from=$&t_route6_plus to=$&window_end
let window_end = t_route6_minus + window
meas tran minus6 avg sensed from=$&t_route6_minus to=$&window_end
let window_end = t_route7_plus + window
meas tran plus7 avg sensed from=$&t_route7_plus to=$&window_end
let window_end = t_route7_minus + window
meas tran minus7 avg sensed from=$&t_route7_minus to=$&window_end

* FIGURES
* Routes 1 and 2 read R_in, routes 3 and 4 R_F1, routes 6 and 7 R_F2.
let r_in_p_kohm = v_in_p/i_p/1e3
let r_in_n_kohm = v_in_n/i_n/1e3
let r_f1_p_kohm = v_f1_p/i_p/1e3
let r_f1_n_kohm = v_f1_n/i_n/1e3
let r_f2_p_kohm = v_f2_p/i_p/1e3
let r_f2_n_kohm = v_f2_n/i_n/1e3
let read1_kohm = (plus1 - minus1)/(2*force)/1e3
let read2_kohm = (plus2 - minus2)/(2*force)/1e3
let read3_kohm = (plus3 - minus3)/(2*force)/1e3
let read4_kohm = (plus4 - minus4)/(2*force)/1e3
let read6_kohm = (plus6 - minus6)/(2*force)/1e3
let read7_kohm = (plus7 - minus7)/(2*force)/1e3
print r_in_p_kohm read1_kohm r_in_n_kohm read2_kohm
print r_f1_p_kohm read3_kohm r_f1_n_kohm read4_kohm
print r_f2_p_kohm read6_kohm r_f2_n_kohm read7_kohm
let read_error_pct = (read1_kohm/r_in_p_kohm - 1)*100
print read_error_pct
let read_error_pct = (read2_kohm/r_in_n_kohm - 1)*100
print read_error_pct
let read_error_pct = (read3_kohm/r_f1_p_kohm - 1)*100
print read_error_pct
let read_error_pct = (read4_kohm/r_f1_n_kohm - 1)*100
print read_error_pct
let read_error_pct = (read6_kohm/r_f2_p_kohm - 1)*100
print read_error_pct
let read_error_pct = (read7_kohm/r_f2_n_kohm - 1)*100
print read_error_pct

* OFFSET ON ROUTE 5, AND THE OUTPUTS AFTER 0x80 AND 0x00
let window_end = t_offset + window
meas tran tester_offset avg sensed from=$&t_offset to=$&window_end
let tester_offset_mv = tester_offset/4*1000
let output_mean = (v(outp) + v(outn))/2 - 0.6
let window_end = t_return + window
meas tran outputs_return avg output_mean from=$&t_return to=$&window_end
let outputs_return_mv = outputs_return*1000
print tester_offset_mv outputs_return_mv
.endc
.end
