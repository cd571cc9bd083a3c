{% macro title(text, bench) %}
{% if form == "cace" %}* {% endif %}{{ text }}, rendered by goorc benches from templates/benches/{{ bench }}.spice.j2
{%- endmacro %}

{% macro header() %}
{% if form == "signoff" %}
.include stimulus.spice
{%- else %}
* corner, mismatch seed and design parameters, which the sign-off supplies to its own decks
.lib CACE{templates}/corners.lib CACE{corner}_CACE{models}
.option seed=CACE{sample} klu
{% for name in design %}
.param {{ name }} = CACE{{ "{" }}{{ name }}{{ "}" }}
{% endfor %}
.include CACE{DUT_path}
.include CACE{root}/benches/stimulus.spice
{%- endif %}
{%- endmacro %}

{% macro dut() %}
{% if form == "signoff" %}
xdut {{ ports | join(" ") }} correlator
{%- endif %}
{%- endmacro %}

{% macro figure(name, vector, unit, column=none) %}
{% set _ = figures.add(name, unit, column or name) %}
{% set negative = vector.startswith("-") %}
{% if form == "signoff" %}
let {{ name }}_{{ unit | lower }} = {{ "-" if negative }}{{ scales[unit] }}*{{ vector[1:] if negative else vector }}
print {{ name }}_{{ unit | lower }}
{%- else %}
let {{ column or name }} = {{ vector }}
set {{ column or name }} = "$&{{ column or name }}"
{%- endif %}
{%- endmacro %}

{% macro results() %}
{% if form == "cace" %}
echo "{% for column in figures.columns() %}${{ column }}{{ " " if not loop.last }}{% endfor %}" > CACE{simpath}/CACE{filename}_CACE{N}.data{{ "\n" }}
{%- endif %}
{%- endmacro %}
