{% import "benches/forms.j2" as forms with context %}
{{ forms.title("correlator detection", "detect") }}

{{ forms.header() }}

* a tight truncation tolerance resolves the carrier during the pulses and lets the solver stride
* through the idle window; on the extracted block it matched fixed 5 ps steps within 0.4%
.options trtol=0.02
.param step = 10p
.param stride = 200p
.param echo_shift = 0
.param echo_small = 0
.csparam step = {step}
.csparam stride = {stride}

vvdd vdd 0 {vdd}
vvss vss 0 0
iref vdd ibias {ibias}
vrst rst 0 pwl(0 {vdd} {reset_release} {vdd} {reset_release + edge} 0)
xlo lo_p lo_n pulse_source vcm={vcm_lo} vpp={template_vpp} center={template_center}
xrf rf_p rf_n pulse_source vcm={vcm_rf} vpp={input_vpp + echo_small*(input_small_vpp - input_vpp)}
+ center={template_center + echo_shift*offset}

{{ forms.dut() }}

cp out_p 0 {cload}
cn out_n 0 {cload}

.control
* aligned
tran $&step $&t_sample 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran aligned_v find vdiff at=$&t_sample
meas tran supply_a avg i(vvdd) from=$&reset_release to=$&t_sample
{{ forms.figure("idd", "-supply_a", "uA") }}
{{ forms.figure("aligned", "aligned_v", "mV") }}

* early and late
alterparam echo_shift = -1
reset
tran $&step $&t_sample 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran early_v find vdiff at=$&t_sample
{{ forms.figure("offset", "early_v", "mV", "offset_early") }}

alterparam echo_shift = 1
reset
tran $&step $&t_sample 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran late_v find vdiff at=$&t_sample
{{ forms.figure("offset", "late_v", "mV", "offset_late") }}

* small input
alterparam echo_shift = 0
alterparam echo_small = 1
reset
tran $&step $&t_sample 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran small_v find vdiff at=$&t_sample
{{ forms.figure("aligned20", "small_v", "mV") }}
{{ forms.results() }}.endc

.end
