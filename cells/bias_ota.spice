* replica-bias amplifier and nbias output stage
.subckt bias_ota vdd vss ena_n run run_n pbias vref vrep nbias pbias_t

* supply switch
* 0.3u long to cut its leakage while disabled; it drops a few mV at 2.5 uA
xsw vdds ena_n vdd vdd sg13_lv_pmos w=1u l=0.3u

* tail, four current units; two were enough for the phase margin, but the
* recovery from the nbias overshoot at enable is paced by this current
xt1 tail pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xt2 tail pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xt3 tail pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xt4 tail pbias vdds vdd sg13_lv_pmos w=0.5u l=4u

* start-up boost
* four more units join the tail from the loop's release until dly has charged
* from vss through one unit, 1 to 2 us; after that the boost units sit at vdds
* and draw nothing
xb1 boost pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xb2 boost pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xb3 boost pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xb4 boost pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xbs tail dly boost vdd sg13_lv_pmos w=1u l=0.5u
xbc dly pbias vdds vdd sg13_lv_pmos w=0.5u l=4u
xbk dly vss cap_cmim w=18u l=18u
xbp dly run_n vss vss sg13_lv_nmos w=0.15u l=0.5u

* input pair, vrep on the output side so that vrep above vref raises nbias
* 2/4 stays in weak inversion for gain and has 8 um2 of gate against offset
xi1 mir vref tail vdd sg13_lv_pmos w=2u l=4u
xi2 outi vrep tail vdd sg13_lv_pmos w=2u l=4u

* output switch, open until run
* the held output sits on vdds, and with no tail current xi2 would conduct
* backwards from it into the tail and on through xi1 into the mirror
* a transmission gate, because an nmos alone stops passing about a
* threshold below its gate and would cap the output there
xio out run outi vss sg13_lv_nmos w=0.5u l=0.13u
xiop out run_n outi vdd sg13_lv_pmos w=0.5u l=0.13u

* self-cascoded mirror
* the short upper device shields the long lower one, which raises the output
* resistance without a cascode bias; the lower pair sets most of the offset
* 3u rather than 8u raises the mirror pole about threefold; at 8u it sat near
* 10 MHz inside the miller loop at slow_cold, and the loop gain stayed at
* -6 dB where the phase passed -180 degrees
xm1 m1 mir vss vss sg13_lv_nmos w=0.3u l=3u
xm1c mir mir m1 vss sg13_lv_nmos w=3u l=0.5u
xm2 m2 mir vss vss sg13_lv_nmos w=0.3u l=3u
xm2c out mir m2 vss sg13_lv_nmos w=3u l=0.5u

* miller compensation from the output back to vrep
* the dominant pole sits at vrep, so the unity-gain frequency follows the load
* transconductance rather than the replica gain, which peaks at slow_cold
* the nulling resistor (75 um, about 220 kohm) puts the zero near the
* unity-gain frequency at -40 C, where the loop is fastest; at 45 um the phase
* margin was 54 degrees at ff, -40 C
* the capacitor is 16 um square rather than 14 um, because the wider stage
* nmos raised the unity-gain frequency at ff, -40 C and left 55 degrees there
xrz out rz vss rhigh w=0.5u l=75u
xcm rz vrep cap_cmim w=16u l=16u

* vrep clamp
* at enable vrep rises toward vdd before nbias arrives, and the miller capacitor
* would carry that swing onto the output; this holds vrep within a threshold of
* vref and is off in operation
xcl vss vref vrep vrep sg13_lv_pmos w=1u l=0.5u

* output stage supply, open until run
* with en high and no reference, pbias_t only drifts up to the supply through
* its filter, and the ptat units would pour over 1 uA into the held nbias
* 2u wide, because its drop comes off the stage's reach at 1.08 V, where the
* units already run near the edge of saturation at 105 C
xsu vdsu run_n vdd vdd sg13_lv_pmos w=2u l=0.3u

* output stage
* current units into the load diode, less what the nmos on the amplifier
* output takes away; the nmos gate and the output are both referred to vss,
* so a supply step moves neither, and the output only has to follow the
* nmos threshold over the corners
* three constant and four ptat units, since the diode needs more current
* when hot; six constant units ended 40 mV under the load's need at ff, 105 C,
* and a seventh left the output 0.1 V from its top at ss, -40 C
xu1 nbias pbias vdsu vdd sg13_lv_pmos w=0.5u l=4u
xu2 nbias pbias vdsu vdd sg13_lv_pmos w=0.5u l=4u
xu3 nbias pbias vdsu vdd sg13_lv_pmos w=0.5u l=4u
xut1 nbias pbias_t vdsu vdd sg13_lv_pmos w=0.5u l=4u
xut2 nbias pbias_t vdsu vdd sg13_lv_pmos w=0.5u l=4u
xut3 nbias pbias_t vdsu vdd sg13_lv_pmos w=0.5u l=4u
xut4 nbias pbias_t vdsu vdd sg13_lv_pmos w=0.5u l=4u
* 0.25/6, so it can take the larger hot current below the amplifier's top;
* with seven units 0.15/6 put the output at 0.66 V at ss, 105 C, and 0.3/6 cut the phase
* margin at ff, -40 C to 53 degrees
xcs nbias out vss vss sg13_lv_nmos w=0.25u l=6u

* two ring loads in series
xd1 nbias nbias dmid vss sg13_lv_nmos w=0.15u l=3u
xd2 dmid nbias vss vss sg13_lv_nmos w=0.15u l=3u

* held until run
* the output rests on the switched supply and nbias on vss, below every
* corner's need, while the over-driven tails settle, so the loop starts from
* below instead of following the overdrive up and back
xpo out run vdds vdd sg13_lv_pmos w=0.15u l=0.5u
xpn nbias run_n vss vss sg13_lv_nmos w=0.15u l=0.5u
.ends bias_ota
