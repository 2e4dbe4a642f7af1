test mux: off leakage, load on the summing node and fbmid, switch resistance

vdd vdd 0 {vdd}

* OFF LEAKAGE, every route open
vnode node 0 0.6
vpin pin 0 0.6
vminp node inpa 0
vminn node inna 0
vmsump node sumpa 0
vmsumn node sumna 0
vmfbmidp node fbmidpa 0
vmfbmidn node fbmidna 0
vmoutp node outpa 0
vmoutn node outna 0
xa 0 0 0 0 0 0 0 inpa inna sumpa sumna fbmidpa fbmidna outpa outna pin pin pin pin 0 test_mux

* SUMMING NODE AND FBMID LOAD, every route open, pins at the common mode
vsumpb sumpb 0 dc 0.6 ac 1
vcmb cmb 0 0.6
xb 0 0 0 0 0 0 0 cmb cmb sumpb cmb cmb cmb cmb cmb cmb cmb cmb cmb 0 test_mux
vfbmidpd fbmidpd 0 dc 0.6 ac 1
vcmd cmd 0 0.6
xd 0 0 0 0 0 0 0 cmd cmd cmd cmd fbmidpd cmd cmd cmd cmd cmd cmd cmd 0 test_mux

* SWITCH RESISTANCE, route 1 closed
vlevel level 0 0.6
vforce tfhc level 10m
vsense tshc level 10m
xc vdd 0 0 0 0 0 0 level level level level level level level level tfhc level tshc level 0 test_mux

.control
set num_threads=1

* leakage over node and pin levels
dc vnode 0.35 0.85 0.05 vpin 0 1.2 0.1
let leak_inp_pa = 1e12 * vecmax(abs(i(vminp)))
let leak_inn_pa = 1e12 * vecmax(abs(i(vminn)))
let leak_sump_pa = 1e12 * vecmax(abs(i(vmsump)))
let leak_sumn_pa = 1e12 * vecmax(abs(i(vmsumn)))
let leak_fbmidp_pa = 1e12 * vecmax(abs(i(vmfbmidp)))
let leak_fbmidn_pa = 1e12 * vecmax(abs(i(vmfbmidn)))
let leak_outp_pa = 1e12 * vecmax(abs(i(vmoutp)))
let leak_outn_pa = 1e12 * vecmax(abs(i(vmoutn)))
echo "leak_inp_pa = $&leak_inp_pa"
echo "leak_inn_pa = $&leak_inn_pa"
echo "leak_sump_pa = $&leak_sump_pa"
echo "leak_sumn_pa = $&leak_sumn_pa"
echo "leak_fbmidp_pa = $&leak_fbmidp_pa"
echo "leak_fbmidn_pa = $&leak_fbmidn_pa"
echo "leak_outp_pa = $&leak_outp_pa"
echo "leak_outn_pa = $&leak_outn_pa"

* added capacitance
ac lin 1 1meg 1meg
let c_sump = imag(-i(vsumpb)) / (2 * pi * 1meg)
let c_sump_ff = 1e15 * c_sump
echo "c_sump_ff = $&c_sump_ff"
let c_fbmidp = imag(-i(vfbmidpd)) / (2 * pi * 1meg)
let c_fbmidp_ff = 1e15 * c_fbmidp
echo "c_fbmidp_ff = $&c_fbmidp_ff"

* on-resistance over the signal range
dc vlevel 0.35 0.85 0.05
let r_force = 0.01 / abs(i(vforce))
let r_sense = 0.01 / abs(i(vsense))
let r_force_kohm = 1e-3 * vecmax(r_force)
let r_sense_kohm = 1e-3 * vecmax(r_sense)
echo "r_force_kohm = $&r_force_kohm"
echo "r_sense_kohm = $&r_sense_kohm"
.endc
.end
