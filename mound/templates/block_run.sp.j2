* {{ title }}
{% include "sizing_models.sp.j2" %}
.temp {{ temperature }}
.include {{ netlist }}

{{ body }}
.end
