* vband_pulse_generator, class-C npn and CMOS inverter attempt with a tracked base bias
* Rendered by gismixsizer.generatorstudies from {{ sizing_path }}; edit the template, not this file.
* A class-C npn pulls its rppd-loaded collector (first) low near the LO peak, and one CMOS inverter
* drives OUT from first. The npn's base bias is divided from a replica diode that VDD feeds at a
* current density near the npn's own at the inverter's threshold, and VCTRL moves it.

.subckt vband_pulse_generator LO VCTRL OUT VDD VSS
* class-C npn
XCB LO base cap_cmim w={{ base_cap_um }}u l={{ base_cap_um }}u
XRB bias base VSS rppd w={{ resistor_width_um }}u l={{ base_resistor_um }}u
XQ1 first base VSS VSS npn13G2 Nx={{ emitters }}
XRL VDD first VSS rppd w={{ load_width_um }}u l={{ load_length_um }}u

* replica diode and bias divider
XRF VDD replica VSS rppd w={{ resistor_width_um }}u l={{ feed_resistor_um }}u
XQR replica replica VSS VSS npn13G2 Nx={{ replica_emitters }}
XRS replica bias VSS rppd w={{ resistor_width_um }}u l={{ offset_resistor_um }}u
XRG bias VSS VSS rppd w={{ resistor_width_um }}u l={{ ground_resistor_um }}u
XRC VCTRL bias VSS rppd w={{ resistor_width_um }}u l={{ control_resistor_um }}u
XCD bias VSS cap_cmim w={{ decoupling_cap_um }}u l={{ decoupling_cap_um }}u

* output inverter
XMP OUT first VDD VDD sg13_lv_pmos w={{ pmos_width_um }}u l={{ length }}u ng={{ pmos_fingers }}
XMN OUT first VSS VSS sg13_lv_nmos w={{ nmos_width_um }}u l={{ length }}u ng={{ nmos_fingers }}
.ends vband_pulse_generator
