slice: fa_slice and fa_slice_m, each between a driver and a load slice of the other
* fastcarrysizer.measure places one CELL_chain for each pattern of a pass, with the pin levels before
* and after the step and the delay of each source, and one CELL_stage for each vector sequence (the CI,
* A and B steps, and the energy run), with its sources written beside it, for CELL fa_slice and fa_slice_m

* full-swing ramp of every source, for 96.6 ps from 20 to 80% (the second slew index of the kit's tables),
* and the settled time before the first source moves
.param ramp=161p
.param lead=100p

* the direct Newton try at the operating point fails on these decks before gmin stepping finds
* the point, so it is skipped, which saves a tenth of each run
.option noopiter

* fa_slice under test, with fa_slice_m below and above it as in the column
.subckt fa_slice_stage a_in b_in ci_in a b ci s co vdd vss vdut
* operands
xa_inverter a a_in vdd vss sg13g2_inv_1
xb_inverter b b_in vdd vss sg13g2_inv_1

* carry driver, whose CO follows its CI because A is high and B low
xci_inverter ci_driver ci_in vdd vss sg13g2_inv_1
xdriver vdd vss ci_driver driver_s ci vdd vss fa_slice_m

* slice under test, on a supply of its own for the energy run
xdut a b ci s co vdut vss fa_slice

* loads: an inverter on S, and the load slice's CI alone on CO
xs_load s_load s vdd vss sg13g2_inv_1
xload vss vdd co load_s load_co vdd vss fa_slice_m
.ends

* fa_slice_m under test, with fa_slice below and above it
.subckt fa_slice_m_stage a_in b_in ci_in a b ci s co vdd vss vdut
xa_inverter a a_in vdd vss sg13g2_inv_1
xb_inverter b b_in vdd vss sg13g2_inv_1
xci_inverter ci_driver ci_in vdd vss sg13g2_inv_1
xdriver vdd vss ci_driver driver_s ci vdd vss fa_slice
xdut a b ci s co vdut vss fa_slice_m
xs_load s_load s vdd vss sg13g2_inv_1
xload vss vdd co load_s load_co vdd vss fa_slice
.ends

.subckt fa_slice_chain a b ci s co vdd vss params: a_from=0 a_to=0 a_delay=0 b_from=0 b_to=0 b_delay=0
+ ci_from=0 ci_to=0 ci_delay=0

* sources, each the complement of its pin
va a_in vss pwl(0 {(1-a_from)*vdd} {lead+a_delay} {(1-a_from)*vdd} {lead+a_delay+ramp} {(1-a_to)*vdd})
vb b_in vss pwl(0 {(1-b_from)*vdd} {lead+b_delay} {(1-b_from)*vdd} {lead+b_delay+ramp} {(1-b_to)*vdd})
vci ci_in vss pwl(0 {(1-ci_from)*vdd} {lead+ci_delay} {(1-ci_from)*vdd} {lead+ci_delay+ramp} {(1-ci_to)*vdd})

xstage a_in b_in ci_in a b ci s co vdd vss vdd fa_slice_stage
.ends

.subckt fa_slice_m_chain a b ci s co vdd vss params: a_from=0 a_to=0 a_delay=0 b_from=0 b_to=0 b_delay=0
+ ci_from=0 ci_to=0 ci_delay=0
va a_in vss pwl(0 {(1-a_from)*vdd} {lead+a_delay} {(1-a_from)*vdd} {lead+a_delay+ramp} {(1-a_to)*vdd})
vb b_in vss pwl(0 {(1-b_from)*vdd} {lead+b_delay} {(1-b_from)*vdd} {lead+b_delay+ramp} {(1-b_to)*vdd})
vci ci_in vss pwl(0 {(1-ci_from)*vdd} {lead+ci_delay} {(1-ci_from)*vdd} {lead+ci_delay+ramp} {(1-ci_to)*vdd})
xstage a_in b_in ci_in a b ci s co vdd vss vdd fa_slice_m_stage
.ends

vsupply vdd 0 {vdd}
.end
