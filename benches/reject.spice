correlator rejection, rendered by goorc benches from templates/benches/reject.spice.j2

.include stimulus.spice

* a tight truncation tolerance resolves the carrier during the pulses and lets the solver stride
* through the idle window; on the extracted block it matched fixed 5 ps steps within 0.4%
.options trtol=0.02
.param step = 10p
.param stride = 200p
.param template_on = 1
.param input_on = 0
.csparam step = {step}
.csparam stride = {stride}

vvdd vdd 0 {vdd}
vvss vss 0 0
iref vdd ibias {ibias}
vrst rst 0 pwl(0 {vdd} {reset_release} {vdd} {reset_release + edge} 0)
xlo lo_p lo_n pulse_source vcm={vcm_lo} vpp={template_on*template_vpp} center={template_center}
xrf rf_p rf_n pulse_source vcm={vcm_rf} vpp={input_on*input_vpp} center={template_center}

xdut vdd vss rf_p rf_n lo_p lo_n rst ibias out_p out_n correlator

cp out_p 0 {cload}
cn out_n 0 {cload}

.control
* template alone
tran $&step $&t_reject 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran template_sample_v find vdiff at=$&t_sample
meas tran template_v find vdiff at=$&t_reject
let template_sample_mv = 1000*abs(template_sample_v)
print template_sample_mv
let template_mv = 1000*abs(template_v)
print template_mv

* input alone
alterparam template_on = 0
alterparam input_on = 1
reset
tran $&step $&t_reject 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran input_v find vdiff at=$&t_reject
let input_mv = 1000*abs(input_v)
print input_mv
.endc

.end
