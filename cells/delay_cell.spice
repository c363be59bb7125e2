* MCML delay cell with I-MOS varactor tuning
.subckt delay_cell vdds vss inp inn outp outn pbias pbias_t nbias vtune vb wvar=32u lvar=0.5u ngvar=1

* tail, three constant and three ptat units
* unit pmos 0.5/4: long for output resistance, since the supply row rests on it
xtc1 cs pbias vdds vdds sg13_lv_pmos w=0.5u l=4u
xtc2 cs pbias vdds vdds sg13_lv_pmos w=0.5u l=4u
xtc3 cs pbias vdds vdds sg13_lv_pmos w=0.5u l=4u
xtp1 cs pbias_t vdds vdds sg13_lv_pmos w=0.5u l=4u
xtp2 cs pbias_t vdds vdds sg13_lv_pmos w=0.5u l=4u
xtp3 cs pbias_t vdds vdds sg13_lv_pmos w=0.5u l=4u

* pair, bulk on its own well at the common source
* three 1u fingers keep it in weak inversion, gm R near 4
xpa outn inp cs cs sg13_lv_pmos w=3u l=0.5u ng=3
xpb outp inn cs cs sg13_lv_pmos w=3u l=0.5u ng=3

* triode loads, each two series pairs of 0.15/3 units in parallel
* one unit alone set most of the duty spread under mismatch (its 4 nm width
* draw is 2.7 % of a minimum channel); four units keep its resistance and
* halve the spread, and the replica's three series units stay alike
* 3u units keep nbias near 0.72 V at 105 C, so the output stage reaches it at 1.08 V
xla1 outn nbias la1 vss sg13_lv_nmos w=0.15u l=3u
xla2 la1 nbias vss vss sg13_lv_nmos w=0.15u l=3u
xla3 outn nbias la3 vss sg13_lv_nmos w=0.15u l=3u
xla4 la3 nbias vss vss sg13_lv_nmos w=0.15u l=3u
xlb1 outp nbias lb1 vss sg13_lv_nmos w=0.15u l=3u
xlb2 lb1 nbias vss vss sg13_lv_nmos w=0.15u l=3u
xlb3 outp nbias lb3 vss sg13_lv_nmos w=0.15u l=3u
xlb4 lb3 nbias vss vss sg13_lv_nmos w=0.15u l=3u

* i-mos varactors, gate on the output, source and drain on vtune, well on vb
* wide fingers: the kit's threshold rises with finger width, which
* moves the c-v step up toward the middle of the vtune range
* no fixed capacitor, so that the tuning range does not follow the mim corner
xva vtune outn vtune vb sg13_lv_pmos w={wvar} l={lvar} ng={ngvar}
xvb vtune outp vtune vb sg13_lv_pmos w={wvar} l={lvar} ng={ngvar}
.ends delay_cell
