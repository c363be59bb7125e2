* replica-bias amplifier and nbias output stage
.subckt bias_ota vdd vss ena ena_n pbias vref vrep nbias

* supply switch
* 0.3u long to cut its leakage while disabled; it drops a few mV at 1.5 uA
xsw vdds ena_n vdd vdd sg13_lv_pmos w=1u l=0.3u

* tail, four current units; two were enough for the phase margin, but the
* recovery from the nbias overshoot at enable is paced by this current
xt1 tail pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xt2 tail pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xt3 tail pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xt4 tail pbias vdds vdd sg13_lv_pmos w=0.5u l=4u

* start-up boost
* four more units join the tail until dly has charged from vss through one
* unit, 1 to 2 us; after that the boost units sit at vdds and draw nothing
xb1 boost pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xb2 boost pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xb3 boost pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xb4 boost pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xbs tail dly boost vdd sg13_lv_pmos w=1u l=0.5u
xbc dly pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xbk dly vss cap_cmim w=18u l=18u
xbp dly ena_n vss vss sg13_lv_nmos w=0.15u l=0.5u

* input pair, vrep on the output side so that vrep above vref raises nbias
* 2/4 stays in weak inversion for gain and has 8 um2 of gate against offset
xi1 mir vref tail vdd sg13_lv_pmos w=2u l=4u
xi2 out vrep tail vdd sg13_lv_pmos w=2u l=4u

* self-cascoded mirror
* the short upper device shields the long lower one, which raises the output
* resistance without a cascode bias; the lower pair sets most of the offset
xm1 m1 mir vss vss sg13_lv_nmos w=0.3u l=8u
xm1c mir mir m1 vss sg13_lv_nmos w=3u l=0.5u
xm2 m2 mir vss vss sg13_lv_nmos w=0.3u l=8u
xm2c out mir m2 vss sg13_lv_nmos w=3u l=0.5u

* miller compensation from the output back to vrep
* the dominant pole sits at vrep, so the unity-gain frequency follows the load
* transconductance rather than the replica gain, which peaks at slow_cold;
* the nulling resistor (about 220 kohm) holds the zero in the left half plane
xrz out rz vss rhigh w=0.5u l=75u
xcm rz vrep cap_cmim w=14u l=14u

* vrep clamp
* at enable vrep rises toward vdd before nbias arrives, and the miller capacitor
* would carry that swing onto the output; this holds vrep within a threshold of
* vref and is off in operation
xcl vss vref vrep vrep sg13_lv_pmos w=1u l=0.5u

* output stage
* 0.5/4 trades the reach of nbias at 1.08 V against the gate's range at 1.32 V
xcs nbias out vdds vdd sg13_lv_pmos w=0.5u l=4u
* two ring loads in series, about 1 uA
xd1 nbias nbias dmid vss sg13_lv_nmos w=0.15u l=3u
xd2 dmid nbias vss vss sg13_lv_nmos w=0.15u l=3u

* parking while disabled
* the output rests on the open switched supply, so no current flows, and at
* enable the common-source device starts off instead of driving nbias to its top
xpo out ena vdds vdd sg13_lv_pmos w=0.15u l=0.5u
xpn nbias ena_n vss vss sg13_lv_nmos w=0.15u l=0.5u
.ends bias_ota
