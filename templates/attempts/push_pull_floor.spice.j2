* vband_pulse_generator, push-pull attempt on an emitter floor
* Rendered by gismixsizer.generatorstudies from {{ sizing_path }}; edit the template, not this file.
* The LO drives an npn pull-down and a pmos pull-up in push-pull, each through its own coupling
* capacitor, so OUT rises near the LO trough. The npn and its replica diode stand on a shared emitter
* floor, a resistor to VSS decoupled by a capacitor, which raises the gate's low level. VCTRL sets
* the npn's base bias above the replica, and a diode-connected pmos replica biases the pull-up's gate.

.subckt vband_pulse_generator LO VCTRL OUT VDD VSS
* npn pull-down
XCB LO base cap_cmim w={{ base_cap_um }}u l={{ base_cap_um }}u
XRB bias base VSS rppd w={{ resistor_width_um }}u l={{ base_resistor_um }}u
XQ1 OUT base floor VSS npn13G2 Nx={{ emitters }}

* npn bias from VCTRL over a replica diode
XRC VCTRL bias VSS rppd w={{ resistor_width_um }}u l={{ control_resistor_um }}u
XRS bias replica VSS rppd w={{ resistor_width_um }}u l={{ offset_resistor_um }}u
XQR replica replica floor VSS npn13G2 Nx=1
XCD bias VSS cap_cmim w={{ decoupling_cap_um }}u l={{ decoupling_cap_um }}u

* emitter floor
XRF floor VSS VSS rppd w={{ floor_width_um }}u l={{ floor_resistor_um }}u
XCF floor VSS cap_cmim w={{ floor_cap_um }}u l={{ floor_cap_um }}u

* pmos pull-up
XCP LO pgate cap_cmim w={{ gate_cap_um }}u l={{ gate_cap_um }}u
XRP pbias pgate VSS rppd w={{ resistor_width_um }}u l={{ gate_resistor_um }}u
XMP OUT pgate VDD VDD sg13_lv_pmos w={{ pmos_width_um }}u l={{ length }}u ng={{ pmos_fingers }}

* pmos gate bias from a diode-connected replica
XMR pbias pbias VDD VDD sg13_lv_pmos w={{ replica_width_um }}u l={{ length }}u ng=1
XRR pbias VSS VSS rppd w={{ resistor_width_um }}u l={{ replica_resistor_um }}u
XCE pbias VSS cap_cmim w={{ decoupling_cap_um }}u l={{ decoupling_cap_um }}u
.ends vband_pulse_generator
