correlator detection, rendered by goorc benches from templates/benches/detect.spice.j2

.include stimulus.spice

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

xdut vdd vss rf_p rf_n lo_p lo_n rst ibias out_p out_n correlator

cp out_p 0 {cload}
cn out_n 0 {cload}

.control
* aligned
tran $&step $&t_sample 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran aligned_v find vdiff at=$&t_sample
meas tran supply_a avg i(vvdd) from=$&reset_release to=$&t_sample
let idd_ua = -1e6*supply_a
print idd_ua
let aligned_mv = 1000*aligned_v
print aligned_mv

* early and late
alterparam echo_shift = -1
reset
tran $&step $&t_sample 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran early_v find vdiff at=$&t_sample
let offset_mv = 1000*early_v
print offset_mv

alterparam echo_shift = 1
reset
tran $&step $&t_sample 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran late_v find vdiff at=$&t_sample
let offset_mv = 1000*late_v
print offset_mv

* small input
alterparam echo_shift = 0
alterparam echo_small = 1
reset
tran $&step $&t_sample 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran small_v find vdiff at=$&t_sample
let aligned20_mv = 1000*small_v
print aligned20_mv
.endc

.end
