{% import "benches/forms.j2" as forms with context %}
{{ forms.title("correlator rejection", "reject") }}

{{ forms.header() }}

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

{{ forms.dut() }}

cp out_p 0 {cload}
cn out_n 0 {cload}

.control
* template alone
tran $&step $&t_reject 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran template_sample_v find vdiff at=$&t_sample
meas tran template_v find vdiff at=$&t_reject
{{ forms.figure("template_sample", "abs(template_sample_v)", "mV") }}
{{ forms.figure("template", "abs(template_v)", "mV") }}

* input alone
alterparam template_on = 0
alterparam input_on = 1
reset
tran $&step $&t_reject 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran input_v find vdiff at=$&t_reject
{{ forms.figure("input", "abs(input_v)", "mV") }}
{{ forms.results() }}.endc

.end
