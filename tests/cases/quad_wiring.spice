* Small extracted netlist of vband_switch_quad, written for the bus-capacitance tests
* Expected sums of capacitance to VSS: RFP 1.0 + 0.5 = 1.5 fF, RFN 1.4 fF, IFP 2.0 fF, IFN 2.1 fF
.subckt vband_switch_quad RFP RFN IFP IFN LOP LON VSS
X0 RFP__label4xt0 LOP__label0xt0 IFP__label5xt0 VSS__label2xt0 sg13_lv_nmos w=2u l=0.13u
X1 RFN__label3xt0 LOP__label0xt0 IFN__label6xt0 VSS__label2xt1 sg13_lv_nmos w=2u l=0.13u
Rw0 RFP RFP__label4xt0 8.1
Rw1 RFN RFN__label3xt0 8.1
Rw2 IFP IFP__label5xt0 2.5
Rw3 IFN IFN__label6xt0 2.5
Cw0 RFP__label4xt0 VSS 1.0e-15
Cw1 RFP VSS__label2xt0 0.5f
Cw2 VSS__label2xt1 RFN__label3xt0 1.4e-15
Cw3 RFP__label4xt0 RFN__label3xt0 2.0e-15
Cw4 IFP VSS 2.0e-15
Cw5 IFN__label6xt0 VSS 2.1e-15
Cw6 IFP__label5xt0 IFN__label6xt0 1.0e-15
Cw7 LOP__label0xt0 VSS 3.0e-15
Cw8 LON VSS 3.0e-15
Cw9 VSS VSS__label2xt0 4.0e-15
.ends vband_switch_quad
