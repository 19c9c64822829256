carry_cell: carry_direct_x1 between a driver and a load carry_direct_x1
* fastcarrysizer.measure places one carry_chain for each pattern and side state,
* with the pin levels before and after the step and the delay of each source

* full-swing ramp of every source, for 96.6 ps from 20 to 80% (the second slew index of the kit's tables),
* and the settled time before the first source moves
.param ramp=161p
.param lead=320p

.subckt carry_chain a b ci co vdd vss params: a_from=0 a_to=0 a_delay=0 b_from=0 b_to=0 b_delay=0
+ ci_from=0 ci_to=0 ci_delay=0

* sources, each the complement of its pin
va a_in vss pwl(0 {(1-a_from)*vdd} {lead+a_delay} {(1-a_from)*vdd} {lead+a_delay+ramp} {(1-a_to)*vdd})
vb b_in vss pwl(0 {(1-b_from)*vdd} {lead+b_delay} {(1-b_from)*vdd} {lead+b_delay+ramp} {(1-b_to)*vdd})
vci ci_in vss pwl(0 {(1-ci_from)*vdd} {lead+ci_delay} {(1-ci_from)*vdd} {lead+ci_delay+ramp} {(1-ci_to)*vdd})

* operands
xa_inverter a a_in vdd vss sg13g2_inv_1
xb_inverter b b_in vdd vss sg13g2_inv_1

* carry driver, whose CO follows its CI because A is high and B low
xci_inverter ci_driver ci_in vdd vss sg13g2_inv_1
xdriver vdd vss ci_driver ci vdd vss carry_direct_x1

* cell under test
xdut a b ci co vdd vss carry_direct_x1

* carry load, its CI the only load on CO
xload vss vdd co load_co vdd vss carry_direct_x1
.ends

vsupply vdd 0 {vdd}
.end
