* enable buffers and reference-present detector
.subckt enable_control vdd vss en pbias ena ena_n clk_en

* en buffers, about 2 ns into 300 fF of switch gates at ss
xbn ena_n en vss vss sg13_lv_nmos w=1u l=0.13u
xbp ena_n en vdd vdd sg13_lv_pmos w=2u l=0.13u
xan ena ena_n vss vss sg13_lv_nmos w=1u l=0.13u
xap ena ena_n vdd vdd sg13_lv_pmos w=2u l=0.13u

* one tail unit, source switched
xsw vsd ena_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdu det pbias vsd vsd sg13_lv_pmos w=0.5u l=4u

* leaker, 30 to 120 nA, mirrored from a long pmos that is also its branch switch
* a leaker with its gate on vdd would need about 300 um of channel,
* and at ff hot its gate current alone holds det near 0.4 V
xbr lg ena_n vdd vdd sg13_lv_pmos w=0.15u l=100u
xbd lg lg vss vss sg13_lv_nmos w=0.15u l=4u
xlk det lg vss vss sg13_lv_nmos w=0.15u l=4u

* clears det while disabled
xrs det ena_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* det inverter, long to limit crowbar while det slews
xdn detn det vss vss sg13_lv_nmos w=0.15u l=1u
xdp detn det vdd vdd sg13_lv_pmos w=0.15u l=1u

* clk_en = ena and det
xcn1 clk_en detn vss vss sg13_lv_nmos w=0.3u l=0.13u
xcn2 clk_en ena_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xcp1 cpm ena_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcp2 clk_en detn cpm vdd sg13_lv_pmos w=0.6u l=0.13u
.ends enable_control
