* cap_array: C_u and C_F of equal cap_cmim units with their dummies
* rendered by niltra from {{ point.path }}; edit the sizing point, not this file
.subckt cap_array CU_T CU_B CF_T CF_B VSS
{%- set a = point.cap_array %}

* C_u, {{ a.c_u_units }} units
{%- for index in range(a.c_u_units) %}
XU{{ index }} CU_T CU_B {{ a.model }} {{ a.unit.spice() }}
{%- endfor %}

* C_F, {{ a.c_f_units }} units
{%- for index in range(a.c_f_units) %}
XF{{ index }} CF_T CF_B {{ a.model }} {{ a.unit.spice() }}
{%- endfor %}

* dummies, both plates on VSS
{%- for index in range(a.dummies) %}
XD{{ index }} VSS VSS {{ a.model }} {{ a.unit.spice() }}
{%- endfor %}
.ends cap_array
