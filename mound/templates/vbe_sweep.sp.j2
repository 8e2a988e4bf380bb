* vbe sweep of one {{ kit }} tile at the core current, {{ corner.name }} corner
{% include "sizing_models.sp.j2" %}
.option reltol=1e-5 vntol=1e-8 abstol=1e-15

* core branches at equal currents, Q1 alone and Q2 through R1
iq1 0 x {{ current }}
iq2 0 y {{ current }}
{{ resistor("r1", "y", "e2", r1) }}
{{ bipolar("q1", "x") }}
{% for index in range(ratio) %}
{{ bipolar("q2_" ~ index, "e2") }}
{% endfor %}

* a start near the solution, because VBIC can fail to converge from zero at nanoamperes
.nodeset v(x)={{ guess }} v(y)={{ guess }} v(e2)={{ guess - 0.055 }}

* a divider resistor at full supply
vdivider top 0 3.3
{{ resistor("rdivider", "top", "0", divider) }}

.control
{% for temperature in temperatures %}
option temp = {{ temperature }}
let current = {{ current }}
repeat {{ iterations }}
  alter iq1 dc = $&current
  alter iq2 dc = $&current
  op
  let current = current * (v(x) - v(e2)) / (v(y) - v(e2))
end
alter iq1 dc = $&current
alter iq2 dc = $&current
op
let vbe1 = v(x)
let vbe2 = v(e2)
let gap = v(x) - v(y)
let rdivider = -3.3 / i(vdivider)
echo "point {{ temperature }}"
print vbe1 vbe2 current gap rdivider
{% endfor %}
.endc
.end
