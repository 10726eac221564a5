* vband_mixer
* Rendered by gismixsizer.netlist from {{ sizing_path }}; edit the template, not this file.
* The quad samples RFP and RFN onto the hold nodes under the gate pulses of two pulse generators,
* one for each LO phase, and the IF buffer drives IFP and IFN from the hold nodes. The buffer makes
* V_CM, which two rppd resistors carry to RFP and RFN.

.subckt vband_mixer RFP RFN LOP LON VCTRL IFP IFN VDD VSS
XQUAD RFP RFN holdp holdn gatep gaten VSS vband_switch_quad
XGP LOP VCTRL gatep VDD VSS vband_pulse_generator
XGN LON VCTRL gaten VDD VSS vband_pulse_generator
XBUF holdp holdn IFP IFN vcm VDD VSS vband_if_buffer

* RF common mode
XRFP RFP vcm VSS rppd w={{ resistor_width }}u l={{ rf_resistor }}u
XRFN RFN vcm VSS rppd w={{ resistor_width }}u l={{ rf_resistor }}u
.ends vband_mixer
