{% if kit == "sky130" %}
.param MC_MM_SWITCH={{ 1 if mismatch else 0 }}
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{% set root = pdk_root ~ "/sky130A/libs.tech/combined" %}
.include {{ root }}/continuous/parameters_fet_{{ corner.process }}.spice
.include {{ root }}/continuous/parameters_res_{{ {"typical": "nom"}.get(corner.res, corner.res) }}.spice
.include {{ root }}/continuous/parameters_cap_{{ {"typical": "nom"}.get(corner.res, corner.res) }}.spice
{% for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors") %}
.include {{ root }}/continuous/models_{{ part }}.spice
{% endfor %}
.include {{ root }}/corners/{{ corner.process }}.spice
.include {{ root }}/corners/{{ corner.process }}/specialized_cells.spice
.include {{ root }}/rescap/res_{{ corner.res }}__cap_{{ corner.res }}.spice
.include {{ root }}/rescap/res_{{ corner.res }}__cap_{{ corner.res }}__lin.spice
{% elif kit == "sg13g2" %}
{% set root = pdk_root ~ "/ihp-sg13g2/libs.tech/ngspice/models" %}
{% set tail = "_mismatch" if mismatch else "" %}
.lib {{ root }}/cornerMOShv.lib mos_{{ corner.process }}{{ tail }}
.lib {{ root }}/cornerRES.lib res_{{ corner.res }}{{ tail }}
.lib {{ root }}/cornerHBT.lib hbt_{{ corner.res }}{{ tail }}
{% endif %}
