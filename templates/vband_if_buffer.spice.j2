* vband_if_buffer
* Rendered by gismixsizer.netlist from {{ sizing_path }}; edit the template, not this file.
* Each hold node carries its own hold capacitor and a common-mode resistor to VCM, and drives an
* emitter follower through a coupling capacitor, because the follower's base must sit near VDD
* while the hold node sits at V_CM. A resistor divider makes V_CM from VDD, and an nmos mirror
* fed through a resistor sets both followers' currents.

.subckt vband_if_buffer INP INN OUTP OUTN VCM VDD VSS
* hold capacitors
XCHP INP VSS cap_cmim w={{ hold_cap }}u l={{ hold_cap }}u
XCHN INN VSS cap_cmim w={{ hold_cap }}u l={{ hold_cap }}u

* common mode of the hold nodes
XRMP INP VCM VSS rppd w={{ resistor_width }}u l={{ if_resistor }}u
XRMN INN VCM VSS rppd w={{ resistor_width }}u l={{ if_resistor }}u

* V_CM divider
XRT VDD VCM VSS rppd w={{ resistor_width }}u l={{ divider_top }}u
XRL VCM VSS VSS rppd w={{ resistor_width }}u l={{ divider_bottom }}u
XCV VCM VSS cap_cmim w={{ vcm_cap }}u l={{ vcm_cap }}u

* coupling and base bias
XCCP INP basep cap_cmim w={{ coupling_cap }}u l={{ coupling_cap }}u
XCCN INN basen cap_cmim w={{ coupling_cap }}u l={{ coupling_cap }}u
XRBP VDD basep VSS rppd w={{ resistor_width }}u l={{ base_resistor }}u
XRBN VDD basen VSS rppd w={{ resistor_width }}u l={{ base_resistor }}u

* emitter followers
XQP VDD basep OUTP VSS npn13G2 Nx={{ emitters }}
XQN VDD basen OUTN VSS npn13G2 Nx={{ emitters }}

* current sinks and their reference
XMSP OUTP mirror VSS VSS sg13_lv_nmos w={{ sink_width }}u l={{ sink_length }}u ng={{ sink_fingers }}
XMSN OUTN mirror VSS VSS sg13_lv_nmos w={{ sink_width }}u l={{ sink_length }}u ng={{ sink_fingers }}
XRR VDD mirror VSS rppd w={{ resistor_width }}u l={{ reference_resistor }}u
XMR mirror mirror VSS VSS sg13_lv_nmos w={{ reference_width }}u l={{ sink_length }}u ng=1
.ends vband_if_buffer
