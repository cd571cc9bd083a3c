v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detect bench of the correlator, rendered by goorc benches from templates/benches/detect.spice.j2} -600 -520 0 0 0.4 0.4 {}
C {correlator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -160 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=p2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -100 0 0 {name=p3 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} -140 -60 0 0 {name=p4 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} -140 -20 0 0 {name=p5 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} -140 20 0 0 {name=p6 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} -140 60 0 0 {name=p7 sig_type=std_logic lab=rst}
C {lab_pin.sym} -140 100 0 0 {name=p8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 140 -20 0 1 {name=p9 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 140 20 0 1 {name=p10 sig_type=std_logic lab=out_n}
C {code_shown.sym} -600 -460 0 0 {name=bench only_toplevel=false value="* correlator detection, rendered by goorc benches from templates/benches/detect.spice.j2

* corner, mismatch seed and design parameters, which the sign-off supplies to its own decks
.lib CACE\{templates\}/corners.lib CACE\{corner\}_CACE\{models\}
.option seed=CACE\{sample\} klu
.param vcm_rf = CACE\{vcm_rf\}
.param vcm_lo = CACE\{vcm_lo\}
.param ibias = CACE\{ibias\}
.include CACE\{DUT_path\}
.include CACE\{root\}/benches/stimulus.spice

* a tight truncation tolerance resolves the carrier during the pulses and lets the solver stride
* through the idle window; on the extracted block it matched fixed 5 ps steps within 0.4%
.options trtol=0.02
.param step = 10p
.param stride = 200p
.param echo_shift = 0
.param echo_small = 0
.csparam step = \{step\}
.csparam stride = \{stride\}

vvdd vdd 0 \{vdd\}
vvss vss 0 0
iref vdd ibias \{ibias\}
vrst rst 0 pwl(0 \{vdd\} \{reset_release\} \{vdd\} \{reset_release + edge\} 0)
xlo lo_p lo_n pulse_source vcm=\{vcm_lo\} vpp=\{template_vpp\} center=\{template_center\}
xrf rf_p rf_n pulse_source vcm=\{vcm_rf\} vpp=\{input_vpp + echo_small*(input_small_vpp - input_vpp)\}
+ center=\{template_center + echo_shift*offset\}

cp out_p 0 \{cload\}
cn out_n 0 \{cload\}

.control
* aligned
tran $&step $&t_sample 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran aligned_v find vdiff at=$&t_sample
meas tran supply_a avg i(vvdd) from=$&reset_release to=$&t_sample
let idd = -supply_a
set idd = \\"$&idd\\"
let aligned = aligned_v
set aligned = \\"$&aligned\\"

* early and late
alterparam echo_shift = -1
reset
tran $&step $&t_sample 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran early_v find vdiff at=$&t_sample
let offset_early = early_v
set offset_early = \\"$&offset_early\\"

alterparam echo_shift = 1
reset
tran $&step $&t_sample 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran late_v find vdiff at=$&t_sample
let offset_late = late_v
set offset_late = \\"$&offset_late\\"

* small input
alterparam echo_shift = 0
alterparam echo_small = 1
reset
tran $&step $&t_sample 0 $&stride
let vdiff = v(out_p) - v(out_n)
meas tran small_v find vdiff at=$&t_sample
let aligned20 = small_v
set aligned20 = \\"$&aligned20\\"
echo \\"$idd $aligned $offset_early $offset_late $aligned20\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc

.end
"}
