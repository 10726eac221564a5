* vband_pulse_generator, common-base pull-up driver attempt
* Rendered by gismixsizer.generatorstudies from {{ sizing_path }}; edit the template, not this file.
* The LO drives an npn pull-down on OUT in class C, and a common-base npn whose emitter takes the
* LO pulls the pmos pull-up's gate (drive) low near the LO trough, so OUT rises there.

.subckt vband_pulse_generator LO VCTRL OUT VDD VSS
* npn pull-down
XCB LO base cap_cmim w={{ base_cap_um }}u l={{ base_cap_um }}u
XRB bias base VSS rppd w={{ resistor_width_um }}u l={{ base_resistor_um }}u
XQ1 OUT base VSS VSS npn13G2 Nx={{ emitters }}

* npn bias from VCTRL over a replica diode
XRC VCTRL bias VSS rppd w={{ resistor_width_um }}u l={{ control_resistor_um }}u
XRS bias replica VSS rppd w={{ resistor_width_um }}u l={{ offset_resistor_um }}u
XQR replica replica VSS VSS npn13G2 Nx=1
XCD bias VSS cap_cmim w={{ decoupling_cap_um }}u l={{ decoupling_cap_um }}u

* common-base driver of the pmos gate
XCE LO emitter cap_cmim w={{ emitter_cap_um }}u l={{ emitter_cap_um }}u
XRE emitter VSS VSS rppd w={{ emitter_width_um }}u l={{ emitter_length_um }}u
XQ2 drive cbase emitter VSS npn13G2 Nx={{ driver_emitters }}
XRF VDD cbase VSS rppd w={{ resistor_width_um }}u l={{ feed_resistor_um }}u
XQF cbase cbase VSS VSS npn13G2 Nx=1
XCF cbase VSS cap_cmim w={{ base_decoupling_um }}u l={{ base_decoupling_um }}u
XRD VDD drive VSS rppd w={{ load_width_um }}u l={{ load_length_um }}u

* pmos pull-up
XMP OUT drive VDD VDD sg13_lv_pmos w={{ pmos_width_um }}u l={{ length }}u ng={{ pmos_fingers }}
.ends vband_pulse_generator
