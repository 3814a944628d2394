* written by {{ command }}; generated, do not edit
* integrator from {{ sizes_file }}, view for the kit's KLayout LVS with device elements
{% include "integrator.body.j2" %}
