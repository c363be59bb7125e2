* ibias input, common-gate nmos between the pin and the input diodes
.subckt bias_input vdd vss ena_n present ibias pbias pbias_t

* the pin's capacitance is the pmu's, referred to vss; this device holds the
* pin at a level referred to vss and passes the reference into the diodes'
* node, which then carries capacitance only to vdd and follows a supply step
* four fingers of the bias device below, so both run at one current density
xcg pbias casn ibias vss sg13_lv_nmos w=2u l=1u ng=4

* gate bias, one ptat unit into a quarter of xcg on a resistor, so the pin
* sits one resistor drop above vss, about 0.27 V
* not a pbias unit: the pin's charge passes through the diodes, so a gate
* that rose with their current closed a positive loop through the pin
* capacitance, and the bias rang after a supply step
xsw vdds ena_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xu casn pbias_t vdds vdds sg13_lv_pmos w=0.5u l=4u
xb casn casn rb vss sg13_lv_nmos w=0.5u l=1u
xr rb vss vss rhigh w=0.5u l=370u

* restart current while no reference is present, since with the diodes and
* the ptat block idle nothing else lifts the gate when ibias returns; about
* 0.15 uA, enough for xcg to pass the whole reference with the pin inside
* the sink's range
xtr casn present vdds vdds sg13_lv_pmos w=0.15u l=30u

* 1 pF, so the gate rides out the ptat unit's dip at a supply step; each mV
* it moves takes the pin's charge, 1 fC a mV, through the diodes
xcc casn vss cap_cmim w=26u l=26u

* disabled: gate and diodes' node on vss, so the pin follows the sink to
* vss and the tails start over-driven at enable
xpg casn ena_n vss vss sg13_lv_nmos w=0.15u l=0.5u
xpd pbias ena_n vss vss sg13_lv_nmos w=0.15u l=0.5u

* the tails' lines, held against vdd
* about 50 and 25 fF of the lines go to nodes referred to vss (the pairs'
* common sources, drains, junctions), so a supply step leaves each line a
* share of the step behind until its diodes have moved that charge; 2 pF
* spreads the error over about two clk cycles
xcl pbias vdd cap_cmim w=37u l=37u
xct pbias_t vdd cap_cmim w=37u l=37u
.ends bias_input
