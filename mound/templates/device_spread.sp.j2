* spread of {{ count }} {{ kit }} {{ label }} under the kit's mismatch model
{% include "sizing_models.sp.j2" %}
.option seed={{ seed }}

{% for index in range(count) %}
i{{ index }} 0 n{{ index }} {{ current }}
{{ device("d" ~ index, "n" ~ index) }}
{% endfor %}

.control
op
{% for index in range(count) %}
let v{{ index }} = v(n{{ index }})
{% endfor %}
echo "point 0"
print {% for index in range(count) %}v{{ index }} {% endfor %}

.endc
.end
