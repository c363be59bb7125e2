* enable latch, reference-present detector, settling timers and clk_en latch
.subckt enable_control vdd vss en pbias vref phase ena ena_n present run run_n clk_en clk_en_n power_down

* phase is the clock buffer's output node, high while clk is low
xphn phase_n phase vss vss sg13_lv_nmos w=0.15u l=0.13u
xphp phase_n phase vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* en latch, transparent while phase is high or clk_en is low
* every block stays on until clk has fallen, so an en fall in a high phase
* lets that pulse finish; with clk_en low clk is held anyway, which also
* settles a latch that powers up in the enabled state
xle1 le phase_n lea vss sg13_lv_nmos w=0.15u l=0.13u
xle2 lea clk_en vss vss sg13_lv_nmos w=0.15u l=0.13u
xle3 le phase_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xle4 le clk_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xle5 le_n le vss vss sg13_lv_nmos w=0.15u l=0.13u
xle6 le_n le vdd vdd sg13_lv_pmos w=0.3u l=0.13u

xe1 ea en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xe2 enl_n le_n ea vdd sg13_lv_pmos w=0.3u l=0.13u
xe3 enl_n le eb vss sg13_lv_nmos w=0.15u l=0.13u
xe4 eb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xe5 ec enl vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xe6 enl_n le ec vdd sg13_lv_pmos w=0.15u l=0.13u
xe7 enl_n le_n ed vss sg13_lv_nmos w=0.15u l=0.13u
xe8 ed enl vss vss sg13_lv_nmos w=0.15u l=0.13u
xe9 enl enl_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xe10 enl enl_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* en buffers, for the detector and the timers
xbn ena_n enl vss vss sg13_lv_nmos w=1u l=0.13u
xbp ena_n enl vdd vdd sg13_lv_pmos w=2u l=0.13u
xan ena ena_n vss vss sg13_lv_nmos w=1u l=0.13u
xap ena ena_n vdd vdd sg13_lv_pmos w=2u l=0.13u

* power-down, en latched low and clk_en low
* ring, buffer and bias blocks stay on until clk_en has fallen, since an en
* fall just before a clk rising edge passes the open en latch, while clk_en
* clears only in the next low phase; powered down with ena_n, they cut
* that edge's pulse
xon1 idle enl vss vss sg13_lv_nmos w=0.15u l=0.13u
xon2 idle clk_en vss vss sg13_lv_nmos w=0.15u l=0.13u
xop1 idle enl op vdd sg13_lv_pmos w=0.3u l=0.13u
xop2 op clk_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin1 idle_n idle vss vss sg13_lv_nmos w=0.3u l=0.13u
xin2 idle_n idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* about 2 ns into 300 fF of switch gates at ss
xdn power_down idle_n vss vss sg13_lv_nmos w=1u l=0.13u
xdp power_down idle_n vdd vdd sg13_lv_pmos w=2u l=0.13u

* ibias detector, one tail unit against the leaker
xsw vsd ena_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdu det pbias vsd vsd sg13_lv_pmos w=0.5u l=4u

* leaker, two mirrored units of 50 to 77 nA, slow_cold to fast_hot, from a
* long pmos that is also its branch switch
* a leaker with its gate on vdd would need about 300 um of channel,
* and at ff hot its gate current alone holds det near 0.4 V
* with ibias absent, pbias still charges from vss through the input diode
* after enable, and the unit sees that current fall roughly as 1/t; against
* one unit it outlasted both timers at fast_hot and clk gave a pulse
xbr lg ena_n vdd vdd sg13_lv_pmos w=0.15u l=100u
xbd lg lg vss vss sg13_lv_nmos w=0.15u l=4u
xlk det lg vss vss sg13_lv_nmos w=0.15u l=4u
xlk2 det lg vss vss sg13_lv_nmos w=0.15u l=4u

* pbias pull-up while no reference is present
* with ibias absent pbias would creep up for microseconds, every pbias unit
* conducting below threshold; 0.1 to 0.2 uA, well below the reference, so an
* ibias that arrives after en still raises det
* switched by present rather than det: pbias is the tails' line, and det
* dips at a supply step, when the pull-up lifted every tail's gate
xpu pu ena_n vsd vsd sg13_lv_pmos w=0.15u l=30u
xps pbias present pu vsd sg13_lv_pmos w=0.15u l=0.5u

* clears det while disabled
xrs det ena_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* vref detector
* equal pmos pair, vref against vss, with a 1:100 mirror on the vss side,
* so vnone rises once vref is below about 4.6 n kT/q (0.12 to 0.2 V)
* the ratio sets the threshold rather than a device threshold, which moves
* the current of one device by four decades over the corners
* the tail is four times a leaker, so vok falls 25 to 50 ns after a vref
* loss, where a 100u leaker took 60 to 130 ns while the loop drove nbias up;
* it is switched off while det is low, so that it draws nothing with ibias
* absent
xvs vs raw_n vsd vsd sg13_lv_pmos w=0.3u l=0.13u
xvt vt vss vs vsd sg13_lv_pmos w=0.15u l=25u
xva vnone vref vt vt sg13_lv_pmos w=1u l=1u
xvb vdm vss vt vt sg13_lv_pmos w=1u l=1u
xvd vdm vdm vss vss sg13_lv_nmos w=2u l=1u
xvo vnone vdm vss vss sg13_lv_nmos w=0.15u l=7.5u

* vnone swings only up to vt, so it drives an nmos against a leaker-sized load
xvl vok ena_n vdd vdd sg13_lv_pmos w=0.15u l=100u
xvi vok vnone vss vss sg13_lv_nmos w=1u l=0.5u
xvc vok ena_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* det alone, long devices against crowbar while det slews
* the nmos are stacked, since a single long nmos leaks about 10 nA when hot
* and disabled
xnd1 raw_n det vdd vdd sg13_lv_pmos w=0.15u l=1u
xnd2 raw_n det nd vss sg13_lv_nmos w=0.15u l=1u
xnd3 nd det vss vss sg13_lv_nmos w=0.15u l=1u
xra1 raw raw_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xra2 raw raw_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* loss delay
* once clk runs, a det dip shorter than the delay (0.3 us at typical, 0.17 us
* at ff, -40 C), as when vdd steps down and the ibias pin lags it, must not
* restart the sequence, so lost charges slowly from a leaker-sized source and
* is cleared at once; while clk is held, and with en low, lost follows at
* once, so the start and disable sequences keep their timing
* the source is 20u rather than a 100u leaker, whose channel charge, dumped
* on lost through the switch, lifted lost most of the way in one step; this
* one lifts it by about 0.15 V
xls ls vss vdd vdd sg13_lv_pmos w=0.15u l=20u
xlp lost raw ls vdd sg13_lv_pmos w=0.15u l=0.13u
xln lost raw vss vss sg13_lv_nmos w=0.3u l=0.13u
xlc lost vss cap_cmim w=10u l=10u
xlf lost ena vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlh lh clk_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlr lost raw lh vdd sg13_lv_pmos w=0.3u l=0.13u

* present, ibias after the loss delay and vref without one
* a vref loss while clk runs lets the loop drive nbias up and the ring
* over-speed, so only det, which dips on a supply step, is delayed
* long devices against crowbar while lost and vok slew
xvn1 vbad vok vn vss sg13_lv_nmos w=0.15u l=0.13u
xvn2 vn vok vss vss sg13_lv_nmos w=0.15u l=0.13u
xvn3 vbad vok vdd vdd sg13_lv_pmos w=0.15u l=1u
xpr1 present lost vss vss sg13_lv_nmos w=0.15u l=1u
xpr2 pra lost vdd vdd sg13_lv_pmos w=0.3u l=1u
xpr3 present vbad vss vss sg13_lv_nmos w=0.15u l=0.13u
xpr4 present vbad pra vdd sg13_lv_pmos w=0.3u l=0.13u
xpn1 present_n present vss vss sg13_lv_nmos w=0.15u l=0.13u
xpn2 present_n present vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* loop timer, a leaker-sized current into a capacitor from the reference present
* it holds the replica loop off until pbias, which starts from vss, has settled
* not a pbias unit, because its overdrive while pbias settles made the timer
* run fastest at fast_hot, where pbias settles slowest
* 0.6 to 0.9 us, fast_hot to slow_cold
* a held timer draws its source current through the reset device; a switch
* in series with the long source moved its channel charge onto the capacitor
* and nearly doubled the timer lengths
xt1 t1 ena_n vsd vsd sg13_lv_pmos w=0.15u l=100u
xk1 t1 vss cap_cmim w=6.8u l=6.8u
xr1 t1 present_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xq1n t1_n t1 vss vss sg13_lv_nmos w=0.15u l=1u
xq1p t1_n t1 vdd vdd sg13_lv_pmos w=0.15u l=1u

* run, held while clk_en is set
* at a restart the loop keeps nbias until clk has stopped, because nbias
* pulled to vss stalls the ring and its buffer can end a clk high pulse early
xq2a run t1_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xq2b run clk_en_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xq2c run t1_n rq vss sg13_lv_nmos w=0.3u l=0.13u
xq2d rq clk_en_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xq2e run_n run vss vss sg13_lv_nmos w=0.15u l=0.13u
xq2f run_n run vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* clock timer, from the loop's release until nbias and the ring have settled
* 0.9 to 1.35 us; with four-device ring loads nbias overshoots after the
* release and needs about 1 us at fast_hot to come back within 2 %
xt2 t2 ena_n vsd vsd sg13_lv_pmos w=0.15u l=100u
xk2 t2 vss cap_cmim w=8u l=8u
xr2 t2 t1_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xq3n go_n t2 vss vss sg13_lv_nmos w=0.15u l=1u
xq3p go_n t2 vdd vdd sg13_lv_pmos w=0.15u l=1u
xq4n go go_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xq4p go go_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* clk_en latch, set and cleared only while phase is high
* go falls at an en fall only after the en latch has, so while clk is low
xc1 ca go vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc2 cl_n phase_n ca vdd sg13_lv_pmos w=0.3u l=0.13u
xc3 cl_n phase cb vss sg13_lv_nmos w=0.15u l=0.13u
xc4 cb go vss vss sg13_lv_nmos w=0.15u l=0.13u
xc5 cc clk_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xc6 cl_n phase cc vdd sg13_lv_pmos w=0.15u l=0.13u
xc7 cl_n phase_n cd vss sg13_lv_nmos w=0.15u l=0.13u
xc8 cd clk_en vss vss sg13_lv_nmos w=0.15u l=0.13u
xc9 clk_en cl_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xc10 clk_en cl_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc11 clk_en_n clk_en vss vss sg13_lv_nmos w=0.15u l=0.13u
xc12 clk_en_n clk_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* stalled-phase clear
* with ibias lost the ring and the buffer lose their tails and can stop with
* clk high, so once go is low a clk high phase longer than any settled one
* clears clk_en; the timer runs only from the later of the go fall and the
* clk rise, so the pulse it ends is never short
* 180 to 580 ns over the corners and crossings, against settled high phases
* of at most about 100 ns (vtune 1.0 V)
* the source is fed only while clk_en is set, which still clears a latch
* that powers up set with en low, and its gate current stops while disabled
* the phase devices are stacked against leakage when hot
xfe fe clk_en_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xfs fs vss fe vdd sg13_lv_pmos w=0.15u l=20u
xfg fg go fs vdd sg13_lv_pmos w=0.15u l=0.13u
xfp fp phase fg vdd sg13_lv_pmos w=0.15u l=0.13u
xfp2 fb phase fp vdd sg13_lv_pmos w=0.15u l=0.13u
xfk fb vss cap_cmim w=10u l=10u
xfr fb phase vss vss sg13_lv_nmos w=0.15u l=0.13u
xfq fb go vss vss sg13_lv_nmos w=0.15u l=0.13u
xfi1 fb_n fb vss vss sg13_lv_nmos w=0.15u l=0.13u
xfi2 fb_n fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xfc cl_n fb_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends enable_control
