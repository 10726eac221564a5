* vband_pulse_generator, class-C npn and CMOS inverter attempt
* Rendered by gismixsizer.generatorstudies from {{ sizing_path }}; edit the template, not this file.
* A class-C npn pulls its rppd-loaded collector (first) low near the LO peak, and one CMOS inverter
* drives OUT from first. VCTRL sets the npn's base bias above a replica diode.

.subckt vband_pulse_generator LO VCTRL OUT VDD VSS
* class-C npn
XCB LO base cap_cmim w={{ base_cap_um }}u l={{ base_cap_um }}u
XRB bias base VSS rppd w={{ resistor_width_um }}u l={{ base_resistor_um }}u
XQ1 first base VSS VSS npn13G2 Nx={{ emitters }}
XRL VDD first VSS rppd w={{ load_width_um }}u l={{ load_length_um }}u

* npn bias from VCTRL over a replica diode
XRC VCTRL bias VSS rppd w={{ resistor_width_um }}u l={{ control_resistor_um }}u
XRS bias replica VSS rppd w={{ resistor_width_um }}u l={{ offset_resistor_um }}u
XQR replica replica VSS VSS npn13G2 Nx=1
XCD bias VSS cap_cmim w={{ decoupling_cap_um }}u l={{ decoupling_cap_um }}u

* output inverter
XMP OUT first VDD VDD sg13_lv_pmos w={{ pmos_width_um }}u l={{ length }}u ng={{ pmos_fingers }}
XMN OUT first VSS VSS sg13_lv_nmos w={{ nmos_width_um }}u l={{ length }}u ng={{ nmos_fingers }}
.ends vband_pulse_generator
