* vband_pulse_generator
* Rendered by gismixsizer.netlist from {{ sizing_path }}; edit the template, not this file.
* The LO drives an npn pull-down and a pmos pull-up in push-pull, each through its own coupling
* capacitor and each in class C, so OUT rises only near the LO trough. The npn and its replica diode
* stand on a shared emitter floor, a resistor to VSS decoupled by a capacitor, which raises the
* gate's low level, so that the gate starts its rise nearer the switch's threshold. VCTRL sets the
* npn's base bias above the replica, and a diode-connected pmos replica biases the pull-up's gate.

.subckt vband_pulse_generator LO VCTRL OUT VDD VSS
* npn pull-down
XCB LO base cap_cmim w={{ base_cap }}u l={{ base_cap }}u
XRB bias base VSS rppd w={{ resistor_width }}u l={{ base_resistor }}u
XQ1 OUT base floor VSS npn13G2 Nx={{ emitters }}

* npn bias from VCTRL over a replica diode
XRC VCTRL bias VSS rppd w={{ resistor_width }}u l={{ control_resistor }}u
XRS bias replica VSS rppd w={{ resistor_width }}u l={{ offset_resistor }}u
XQR replica replica floor VSS npn13G2 Nx=1
XCD bias VSS cap_cmim w={{ decoupling_cap }}u l={{ decoupling_cap }}u

* emitter floor
XRF floor VSS VSS rppd w={{ floor_width }}u l={{ floor_resistor }}u
XCF floor VSS cap_cmim w={{ floor_cap }}u l={{ floor_cap }}u

* pmos pull-up
XCP LO pgate cap_cmim w={{ gate_cap }}u l={{ gate_cap }}u
XRP pbias pgate VSS rppd w={{ resistor_width }}u l={{ gate_resistor }}u
XMP OUT pgate VDD VDD sg13_lv_pmos w={{ pmos_width }}u l={{ length }}u ng={{ pmos_fingers }}

* pmos gate bias from a diode-connected replica
XMR pbias pbias VDD VDD sg13_lv_pmos w={{ replica_width }}u l={{ length }}u ng=1
XRR pbias VSS VSS rppd w={{ resistor_width }}u l={{ replica_resistor }}u
XCE pbias VSS cap_cmim w={{ decoupling_cap }}u l={{ decoupling_cap }}u
.ends vband_pulse_generator
