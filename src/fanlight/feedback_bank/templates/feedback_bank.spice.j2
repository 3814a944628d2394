* written by {{ command }}; generated, do not edit
* feedback bank: {{ groups|length }} groups of {{ unit_ff }} fF units, {{ dummies }} dummies on vss
.subckt feedback_bank top {% for group in groups %}{{ group.pin }} {% endfor %}vss
{% for device in devices -%}
{{ prefix }}{{ loop.index }} {{ device.top }} {{ device.bottom }} cap_cmim w={{ side }}u l={{ side }}u
{% endfor -%}
.ends feedback_bank
