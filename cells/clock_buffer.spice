* differential to single-ended clock buffer
.subckt clock_buffer vdd vss ena_n pbias inp inn clk_en clk_en_n out clk

* tail supply switch, about 4 mV drop at 2 uA, close to the ring core switch
xsw vsw ena_n vdd vdd sg13_lv_pmos w=1u l=0.13u

* tail, eight units (2 uA)
xt1 cs pbias vsw vsw sg13_lv_pmos w=0.5u l=4u
xt2 cs pbias vsw vsw sg13_lv_pmos w=0.5u l=4u
xt3 cs pbias vsw vsw sg13_lv_pmos w=0.5u l=4u
xt4 cs pbias vsw vsw sg13_lv_pmos w=0.5u l=4u
xt5 cs pbias vsw vsw sg13_lv_pmos w=0.5u l=4u
xt6 cs pbias vsw vsw sg13_lv_pmos w=0.5u l=4u
xt7 cs pbias vsw vsw sg13_lv_pmos w=0.5u l=4u
xt8 cs pbias vsw vsw sg13_lv_pmos w=0.5u l=4u

* pair, weak inversion, 4u x 1u for about 1.3 mV offset sigma
* bulk on the tail supply rather than cs, because the body effect lifts cs
* and keeps the pair saturated above the mirror diodes at ss hot
xpa na inn cs vsw sg13_lv_pmos w=4u l=1u
xpb nb inp cs vsw sg13_lv_pmos w=4u l=1u

* nmos mirrors, long and narrow for matching within the headroom under cs
xna na na vss vss sg13_lv_nmos w=0.4u l=4u
xdn out na vss vss sg13_lv_nmos w=0.4u l=4u
xnb nb nb vss vss sg13_lv_nmos w=0.4u l=4u
xnm pm nb vss vss sg13_lv_nmos w=0.4u l=4u

* pmos mirror, 0.3u x 1.5u keeps pm near 8 fF with wiring
* sources on vdd because this branch conducts only through xnm.
* A switched source would let the held output back-drive the tails through xup.
xpm pm pm vdd vdd sg13_lv_pmos w=0.3u l=1.5u
xup out pm vdd vdd sg13_lv_pmos w=0.3u l=1.5u

* 17 fF on na delays the pull-down as much as pm delays the pull-up
xcd na vss cap_cmim w=3.37u l=3.37u

* keeps out high while clk_en is low and the amplifier is off
* weak, so that a running amplifier still shows the ring's phase on out,
* which enable_control needs to release clk only in a low phase
* a long device with its gate on vss, then a short switch at out: a long
* device switched on its own gate dumped its channel charge (about 20 fF of
* gate) onto out at clk_en's rise and kicked out 0.3 V above vdd; with the
* long device at out and the switch at vdd, its channel loaded out while
* running and moved the duty by 4.4 points
xhl hold vss vdd vdd sg13_lv_pmos w=0.15u l=20u
xhs out clk_en hold vdd sg13_lv_pmos w=0.15u l=0.13u

* output inverter, small to keep out light
* threshold below mid-rail, where the out edges of both mirrors meet
xin clk out vss vss sg13_lv_nmos w=0.15u l=0.13u
xip clk out vgate vdd sg13_lv_pmos w=0.2u l=0.13u

* clk gate, the inverter becomes a nor with clk_en_n
* the series device is wide, so the rising edge barely slows
xgp vgate clk_en_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xgn clk clk_en_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* estimated wire loads
cwna na vss 1f
cwnb nb vss 1f
cwpm pm vss 1f
cwout out vss 1f
.ends clock_buffer
