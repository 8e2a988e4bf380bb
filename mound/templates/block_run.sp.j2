* {{ title }}
{% include "sizing_models.sp.j2" %}
.temp {{ temperature }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
.include {{ netlist }}

{{ body }}
.end
