v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -140 120 140 {}
{% for pin in pins %}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
{% if pin.side == "inputs" %}
L 7 {{ pin.x }} {{ pin.y }} -120 {{ pin.y }} {}
T {{ "{" ~ pin.name ~ "}" }} -115 {{ pin.y - 6 }} 0 0 0.2 0.2 {}
{% elif pin.side == "outputs" %}
L 7 120 {{ pin.y }} {{ pin.x }} {{ pin.y }} {}
T {{ "{" ~ pin.name ~ "}" }} 115 {{ pin.y - 6 }} 0 1 0.2 0.2 {}
{% elif pin.side == "top" %}
L 7 {{ pin.x }} {{ pin.y }} {{ pin.x }} -140 {}
T {{ "{" ~ pin.name ~ "}" }} {{ pin.x + 4 }} -135 0 0 0.2 0.2 {}
{% else %}
L 7 {{ pin.x }} 140 {{ pin.x }} {{ pin.y }} {}
T {{ "{" ~ pin.name ~ "}" }} {{ pin.x + 4 }} 120 0 0 0.2 0.2 {}
{% endif %}
{% endfor %}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -160 0 0 0.2 0.2 {}
