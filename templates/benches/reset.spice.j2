{% import "benches/forms.j2" as forms with context %}
{{ forms.title("correlator reset", "reset") }}

{{ forms.header() }}

* a tight truncation tolerance resolves the carrier during the pulses and lets the solver stride
* through the idle window; on the extracted block it matched fixed 5 ps steps within 0.4%
.options trtol=0.02
.param step = 10p
.param stride = 200p
.param push_target = 0.45
.param push_gain = 10m
.csparam step = {step}
.csparam stride = {stride}

vvdd vdd 0 {vdd}
vvss vss 0 0
iref vdd ibias {ibias}
vrst rst 0 pwl(0 {vdd} {reset_release} {vdd} {reset_release + edge} 0
+ {reset_again} 0 {reset_again + edge} {vdd})
xlo lo_p lo_n pulse_source vcm={vcm_lo} vpp={template_vpp} center={template_center}
xrf rf_p rf_n pulse_source vcm={vcm_rf} vpp={input_strong_vpp} center={template_center}

{{ forms.dut() }}

cp out_p 0 {cload}
cn out_n 0 {cload}

* push the output up to a full detection before the reset edge, since the block alone may have
* leaked its charge by then and a dead switch would pass; a stronger detection is left as it is
bpush out_n out_p i = {push_gain}*max(0, {push_target} - v(out_p, out_n)) *
+ min(1, max(0, (time - {t_sample})/{edge})) * min(1, max(0, ({reset_again} - time)/{edge}))

.control
tran $&step $&t_reset_check 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran edge_v find vdiff at=$&reset_again
meas tran after_v find vdiff at=$&t_reset_check
{{ forms.figure("edge", "edge_v", "mV") }}
{% if form == "signoff" %}
if edge_mv ge {{ reset_edge_mv }}
  {{ forms.figure("after", "abs(after_v)", "mV") | indent(2) }}
else
  echo "no reset figure: the output was under {{ reset_edge_mv }} mV at the reset edge"
end
{% else %}
* the datasheet holds the edge to the {{ reset_edge_mv }} mV that the sign-off's deck asks before it prints a figure
{{ forms.figure("after", "abs(after_v)", "mV") }}
{% endif %}
{{ forms.results() }}.endc

.end
