* vband_switch_quad
* Rendered by gismixsizer.netlist from {{ sizing_path }}; edit the template, not this file.
* Switch 1 RFP-IFP and switch 2 RFN-IFN on LOP, switch 3 RFP-IFN and switch 4 RFN-IFP on LON.
* Drains face the RF side, where the shared inner stripes keep the junction small.

.subckt vband_switch_quad RFP RFN IFP IFN LOP LON VSS
{%- for half in halves %}
XM1{{ half }} RFP LOP IFP VSS sg13_lv_nmos w={{ half_width }}u l={{ length }}u ng={{ fingers }}
XM2{{ half }} RFN LOP IFN VSS sg13_lv_nmos w={{ half_width }}u l={{ length }}u ng={{ fingers }}
XM3{{ half }} RFP LON IFN VSS sg13_lv_nmos w={{ half_width }}u l={{ length }}u ng={{ fingers }}
XM4{{ half }} RFN LON IFP VSS sg13_lv_nmos w={{ half_width }}u l={{ length }}u ng={{ fingers }}
{%- endfor %}
{%- for place in dummies %}
XMD{{ place }} VSS VSS VSS VSS sg13_lv_nmos w={{ dummy_width }}u l={{ length }}u ng=1
{%- endfor %}
.ends vband_switch_quad
