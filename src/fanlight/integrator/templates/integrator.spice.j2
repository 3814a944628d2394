* written by {{ command }}; generated, do not edit
* integrator from {{ sizes_file }}: ibias {{ ibias_ua }} uA at 27 C, M1 at {{ m1_current_ua }} uA
{% include "integrator.body.j2" %}
