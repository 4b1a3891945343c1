* wasrel_core stand-in for the layout-rule tests
.subckt wasrel_core vdd vss
.ends
