v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {correlator, written by {{ made_by }}} -200 -560 0 0 0.4 0.4 {}
{% for port in ports %}
C {{ "{" ~ port.symbol ~ "}" }} {{ port.x }} {{ port.y }} 0 0 {name=p{{ loop.index }} lab={{ port.name }}}
{% endfor %}
{% for device in devices %}
C {{ "{" ~ device.symbol ~ "}" }} {{ device.x }} {{ device.y }} 0 0 {name={{ device.name }}
{% for parameter in device.parameters %}
{{ parameter }}
{% endfor %}
model={{ device.model }}
spiceprefix=X
}
{% for x, y, net in device.pins %}
C {lab_pin.sym} {{ x }} {{ y }} 0 {{ 0 if loop.index == 2 else 1 }} {name=l_{{ device.name }}_{{ loop.index }} sig_type=std_logic lab={{ net }}}
{% endfor %}
{% endfor %}
