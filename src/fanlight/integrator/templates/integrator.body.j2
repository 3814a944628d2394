{%- macro mos(name, drain, gate, source, body, device) -%}
{{ prefix.mos }}{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sg13_hv_{{ device.kind }} w={{ device.w }}u l={{ device.l }}u ng={{ device.ng }}
{%- endmacro -%}
{%- macro mim(name, top, bottom, side) -%}
{{ prefix.mim }}{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ side }}u l={{ side }}u
{%- endmacro -%}
.subckt integrator_amp gate out vref ibias vdd vss

* gain device and cascodes
{{ mos("m1", "drain1", "gate", "vss", "vss", devices.m1) }}
{{ mos("cascoden", "out", "vref", "drain1", "vss", devices.cascoden) }}
{{ mos("cascodep", "out", "bias", "source2", "vdd", devices.cascodep) }}
{{ mos("load", "source2", "pbias", "vdd", "vdd", devices.load) }}

* bias branch: ibias into a cascoded nmos mirror, its output into the pmos stack, and the load at 1:{{ mirror }}
{{ mos("receiver", "receive", "receive", "vss", "vss", devices.receiver) }}
{{ mos("receivercascode", "ibias", "ibias", "receive", "vss", devices.receiver_cascode) }}
{{ mos("sink", "sink", "receive", "vss", "vss", devices.sink) }}
{{ mos("sinkcascode", "bias", "ibias", "sink", "vss", devices.sink_cascode) }}
{{ mos("diode", "pbias", "pbias", "vdd", "vdd", devices.diode) }}
{{ mos("stack", "bias", "bias", "pbias", "vdd", devices.stack) }}
{{ mim("decouple", "pbias", "vdd", capacitors.decouple) }}
.ends integrator_amp

.subckt integrator sense out gate vref ibias az hold rst {% for group in groups %}{{ group.select }} {% endfor %}vdd vss

* amplifier, laid out and signed off as a cell of its own
xamp gate out vref ibias vdd vss integrator_amp

* offset storage and phase switches
{{ mim("caz", "gate", "sense", capacitors.caz) }}
{{ mos("reset", "out", "rst", "sense", "vss", devices.reset) }}
{{ mos("autozero", "gate", "az", "out", "vss", devices.autozero) }}
{{ mos("hold", "sense", "hold", "vref", "vss", devices.hold) }}

* feedback bank and group selection
* the switch to vref is an nmos alone, because a pmos there would carry vref through its junctions into vdd
* while vdd is below vref
xbank sense {% for group in groups %}{{ group.bottom }} {% endfor %}vss feedback_bank
{% for group in groups %}
{{ mos("inverter" ~ group.name ~ "n", group.select ~ "_b", group.select, "vss", "vss", devices.inverter_n) }}
{{ mos("inverter" ~ group.name ~ "p", group.select ~ "_b", group.select, "vdd", "vdd", devices.inverter_p) }}
{{ mos("out" ~ group.name ~ "n", group.bottom, group.select, "out", "vss", devices.bank_n) }}
{{ mos("out" ~ group.name ~ "p", group.bottom, group.select ~ "_b", "out", "vdd", devices.bank_p) }}
{{ mos("vref" ~ group.name ~ "n", group.bottom, group.select ~ "_b", "vref", "vss", devices.bank_n) }}
{% endfor %}
.ends integrator
