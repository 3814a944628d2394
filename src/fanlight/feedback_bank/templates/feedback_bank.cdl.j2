* written by {{ command }}; generated, do not edit
* feedback bank: {{ groups|length }} groups of {{ unit_ff }} fF units; the {{ dummies }} dummies on vss are left out, because the kit's LVS drops devices whose plates share a net
.subckt feedback_bank top {% for group in groups %}{{ group.pin }} {% endfor %}vss
{% for device in devices if device.top != device.bottom -%}
{{ prefix }}{{ loop.index }} {{ device.top }} {{ device.bottom }} cap_cmim w={{ side }}u l={{ side }}u
{% endfor -%}
.ends feedback_bank
