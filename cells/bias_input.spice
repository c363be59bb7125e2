* ibias input, common-gate nmos between the pin and the input diodes
.subckt bias_input vdd vss ena_n present vref ibias pbias pbias_t

* the pin's capacitance is the pmu's, referred to vss; this device holds the
* pin at a level referred to vss and passes the reference into the diodes'
* node, which then carries capacitance only to vdd and follows a supply step
xcg pbias casn ibias vss sg13_lv_nmos w=2u l=1u ng=4

* gate bias, vref shifted up by a pmos follower in its own well, so the pin
* sits near vref
* the follower runs on one pbias unit, whose current a supply step leaves
* alone, and on a start current until the reference is present, since after
* a supply ramp with en high or when ibias returns the unit carries nothing
xsw vdds ena_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfu casn pbias vdds vdds sg13_lv_pmos w=0.5u l=4u
* the start source's well is on vdd: on the switched supply the held
* operating point of the benches came out nan in some mismatch samples
xfs casn present vdds vdd sg13_lv_pmos w=0.15u l=30u
xf vss vref casn casn sg13_lv_pmos w=1u l=1u

* smooths the unit's share of a supply step, since each mV the gate moves
* takes the pin's charge, 1 fC a mV, through the diodes; small enough that
* the start current lifts the gate within about 1 us
xcc casn vss cap_cmim w=13u l=13u

* gate on vss while vref is missing
* the reference would otherwise flow through the diodes with the clock held;
* a ratio comparator on a leaker-sized tail, like the vref detector of
* enable_control, pulls the gate down below about 0.12 to 0.2 V on vref,
* and ibias returns with vref through the start current
xvt vt vss vdds vdd sg13_lv_pmos w=0.15u l=100u
xva vnone vref vt vt sg13_lv_pmos w=1u l=1u
xvb vdm vss vt vt sg13_lv_pmos w=1u l=1u
xvd vdm vdm vss vss sg13_lv_nmos w=2u l=1u
xvo vnone vdm vss vss sg13_lv_nmos w=0.15u l=7.5u
xvr vnone ena_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xgo casn vnone vss vss sg13_lv_nmos w=1u l=0.5u

* disabled: gate and both lines on vss, so the pin follows the sink to vss
* and the tails start over-driven at enable; strong enough to hold the
* lines against their capacitors while vdd comes up
xpg casn ena_n vss vss sg13_lv_nmos w=0.15u l=0.5u
xpd pbias ena_n vss vss sg13_lv_nmos w=0.15u l=0.5u
xpt pbias_t ena_n vss vss sg13_lv_nmos w=0.15u l=0.5u

* the tails' lines, held against vdd
* about 50 and 25 fF of the lines go to nodes referred to vss (the pairs'
* common sources, drains, junctions), so a supply step leaves each line a
* share of the step behind until its diodes have moved that charge; 2 pF
* spreads the error over about two clk cycles
* the ptat line gets 0.5 pF only, because with 2 pF the ptat loop took
* several us to pull it down after a supply ramp with en high
xcl pbias vdd cap_cmim w=37u l=37u
xct pbias_t vdd cap_cmim w=18u l=18u
.ends bias_input
