* replica half-cell at one third of the delay cell current
.subckt replica_cell vdds vss pbias pbias_t nbias vrep

* one unit of each kind
xtc cs pbias vdds vdds sg13_lv_pmos w=0.5u l=4u
xtp cs pbias_t vdds vdds sg13_lv_pmos w=0.5u l=4u

* one pair finger, held fully on
xp vrep vss cs cs sg13_lv_pmos w=1u l=0.5u

* three ring loads in series, drawn alike, instead of one 9u device
* whose threshold would differ from the ring load's
xl1 vrep nbias mid1 vss sg13_lv_nmos w=0.15u l=3u
xl2 mid1 nbias mid2 vss sg13_lv_nmos w=0.15u l=3u
xl3 mid2 nbias vss vss sg13_lv_nmos w=0.15u l=3u
.ends replica_cell
