* the core supply's path through the package, shared by every bench that feeds the macro or a column
* from a supply source at vdd_src: 1 ohm and 1 nH as the architecture's interface table gives the
* supply's source impedance, and 10 fF of pad capacitance on the node between them; without that
* capacitance the node between the resistor and the inductor has none, and ngspice stalled there
* ('timestep too small' on vdd_mid) in retention and the model's column read at ff_hot, and in
* read_access at ff_hot and 70 C
rvdd vdd_src vdd_mid 1
lvdd vdd_mid vdd_pin 1n
cvdd_mid vdd_mid 0 10f
