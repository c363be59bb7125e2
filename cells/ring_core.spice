* four-stage MCML ring with replica, input diodes and tails' supply switch
.subckt ring_core vdd vss ena_n pbias pbias_t nbias vtune vb outp outn vrep pbias_line pbias_t_line

* supply switch for every tail and both diodes, open while disabled
* shared by the diodes and every tail, so its drop (about 4 mV) cancels in the mirror
xsw vdds ena_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* input diode, four units for the 1.0 uA reference
xdc1 pbias pbias vdds vdds sg13_lv_pmos w=0.5u l=4u
xdc2 pbias pbias vdds vdds sg13_lv_pmos w=0.5u l=4u
xdc3 pbias pbias vdds vdds sg13_lv_pmos w=0.5u l=4u
xdc4 pbias pbias vdds vdds sg13_lv_pmos w=0.5u l=4u

* ptat diode, two units, fed by bias_ptat
xdp1 pbias_t pbias_t vdds vdds sg13_lv_pmos w=0.5u l=4u
xdp2 pbias_t pbias_t vdds vdds sg13_lv_pmos w=0.5u l=4u

* every tail takes its gate from pbias_line and pbias_t_line, separate ports
* because the drawn core routes them as their own buses; the top level ties
* them to the diodes' nodes

* ring, one crossed connection
* varactor lengths staggered, so that the c-v steps of cells 1 and 3 sit
* about 0.15 V above those of cells 2 and 4 and the tuning curve is wider
* widths sized on the extracted core, whose devices lack the gate charge
* that pre_layout=1 adds for the schematic (about 30 % of a 0.2 um gate),
* so the schematic alone runs about 15 % slow
x1 vdds vss outn outp r1p r1n pbias_line pbias_t_line nbias vtune vb delay_cell wvar=78u lvar=0.2u ngvar=2
x2 vdds vss r1p r1n r2p r2n pbias_line pbias_t_line nbias vtune vb delay_cell wvar=32u lvar=0.5u ngvar=1
x3 vdds vss r2p r2n r3p r3n pbias_line pbias_t_line nbias vtune vb delay_cell wvar=78u lvar=0.2u ngvar=2
x4 vdds vss r3p r3n outp outn pbias_line pbias_t_line nbias vtune vb delay_cell wvar=32u lvar=0.5u ngvar=1

* start-up imbalance, 6 fF on one output of the first cell
xcs r1p vss cap_cmim w=2u l=2u

xrep vdds vss pbias_line pbias_t_line nbias vrep replica_cell

* decoupling
xcdt vtune vss cap_cmim w=26u l=26u
xcdb vb vss cap_cmim w=26u l=26u

.ends ring_core
