* another cell for the layout-rule tests
.subckt wasrel_comp vdd vss
.ends
