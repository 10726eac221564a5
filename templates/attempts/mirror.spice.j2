* vband_pulse_generator, current-mirror attempt
* Rendered by gismixsizer.generatorstudies from {{ sizing_path }}; edit the template, not this file.
* A class-C npn draws its current pulse through a diode-connected pmos, whose mirror sources a
* multiple of it into OUT against an rppd pull-down, so OUT follows the npn's current and is
* limited by it. A resistor across the diode speeds the mirror's recovery.

.subckt vband_pulse_generator LO VCTRL OUT VDD VSS
* class-C npn
XCB LO base cap_cmim w={{ base_cap_um }}u l={{ base_cap_um }}u
XRB bias base VSS rppd w={{ resistor_width_um }}u l={{ base_resistor_um }}u
XQ1 first base VSS VSS npn13G2 Nx={{ emitters }}

* npn bias from VCTRL over a replica diode
XRC VCTRL bias VSS rppd w={{ resistor_width_um }}u l={{ control_resistor_um }}u
XRS bias replica VSS rppd w={{ resistor_width_um }}u l={{ offset_resistor_um }}u
XQR replica replica VSS VSS npn13G2 Nx=1
XCD bias VSS cap_cmim w={{ decoupling_cap_um }}u l={{ decoupling_cap_um }}u

* pmos mirror and pull-down
XMD first first VDD VDD sg13_lv_pmos w={{ diode_width_um }}u l={{ length }}u ng={{ diode_fingers }}
XRG VDD first VSS rppd w={{ resistor_width_um }}u l={{ recovery_length_um }}u
XMO OUT first VDD VDD sg13_lv_pmos w={{ pmos_width_um }}u l={{ length }}u ng={{ pmos_fingers }}
XRD OUT VSS VSS rppd w={{ pull_down_width_um }}u l={{ pull_down_length_um }}u
.ends vband_pulse_generator
