RobustRingClock delay_noise: period jitter and bias-path frequency noise, estimated from .noise
.include cells/ring_core.spice
.include cells/delay_cell.spice
.include benches/ibias_sink.spice

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so every noise figure of this deck is an estimate from .noise
* at the balanced operating point, scaled by sensitivities taken from
* transients of the running ring

vdd vdd 0 {vdd}

* sources, as in the loop bench
xsink ibias 0 ibias_sink
vvref vref_src 0 pwl(0 0.3 5.3u 0.3 5.31u 0.309)
rvref vref_src vref 10k
vvtune vtune_src 0 0.65
rvtune vtune_src vtune 10k
vvb vb_src 0 1.0
rvb vb_src vb 10k
ven en_src 0 {vdd}
ren en_src en 1k

* sensitivity steps in the transient: 30 nA more reference from 2.4 us and
* 9 mV more vref from 5.3 us, both 3 %; in steps, because a 3 % move of
* ibias left no operating point at typical
istep ibias 0 pwl(0 0 2.4u 0 2.41u 30n)

* bias path and core as the top level wires them, with phase on vdd and the
* amplifier run from en as in the loop bench, so that the operating point
* needs no timer state
xenable vdd 0 en pbias vref vdd ena ena_n present timer_run timer_run_n clk_en clk_en_n power_down enable_control
xin vdd 0 power_down present vref ibias pbias pbias_t bias_input
xptat vdd 0 present power_down en pbias pbias_t bias_ptat
xota vdd 0 power_down en 0 pbias vref vrep nbias pbias_t bias_ota
xcore vdd 0 power_down pbias pbias_t nbias vtune vb outp outn vrep pbias pbias_t ring_core

* clock buffer as the last stage's load, held enabled, with its clk load
xbuf vdd 0 power_down pbias outp outn vdd 0 phase_out clk clock_buffer
xload clk_buffered clk vdd 0 sg13g2_buf_2
cwire clk 0 10f

* wire loads of the top level
cwb ibias 0 20f
cwl pbias vdd 20f
cwt pbias_t vdd 20f
cwp outp 0 5f
cwn outn 0 5f
cwe ena 0 10f
cwd power_down 0 10f
cwin en 0 5f

* copies of the two cell sizes, each driving the other size as its next stage
* They take the core's switched supply and bias lines through unity-gain
* sources, so that they neither load nor slow the running ring. The sources
* pass the bias lines' noise on to them.
esup vdds_copy 0 xcore.vdds 0 1
epb pbias_copy 0 pbias 0 1
ept pbias_t_copy 0 pbias_t 0 1
enb nbias_copy 0 nbias 0 1
vcm cm 0 dc 0.104 ac 1

xwide vdds_copy 0 cm cm widep widen pbias_copy pbias_t_copy nbias_copy vtune vb delay_cell wvar=78u lvar=0.2u ngvar=2
xwide_next vdds_copy 0 widep widen wnp wnn pbias_copy pbias_t_copy nbias_copy vtune vb delay_cell wvar=32u lvar=0.5u ngvar=1
xlong vdds_copy 0 cm cm longp longn pbias_copy pbias_t_copy nbias_copy vtune vb delay_cell wvar=32u lvar=0.5u ngvar=1
xlong_next vdds_copy 0 longp longn lnp lnn pbias_copy pbias_t_copy nbias_copy vtune vb delay_cell wvar=78u lvar=0.2u ngvar=2

* wire of the drawn core's ring nodes, 17.9 to 22.6 fF
cwwp widep 0 20f
cwwn widen 0 20f
cwlp longp 0 20f
cwln longn 0 20f

* one cell's tail, three constant and three ptat units on the copied lines
* The drain is held at the common-source level through a sense source, so
* tail_ua carries the tail current in uA and its noise: the lines' part,
* common to every cell, and the units' own part.
xtail1 tail_cs pbias_copy vdds_copy vdds_copy sg13_lv_pmos w=0.5u l=4u
xtail2 tail_cs pbias_copy vdds_copy vdds_copy sg13_lv_pmos w=0.5u l=4u
xtail3 tail_cs pbias_copy vdds_copy vdds_copy sg13_lv_pmos w=0.5u l=4u
xtail4 tail_cs pbias_t_copy vdds_copy vdds_copy sg13_lv_pmos w=0.5u l=4u
xtail5 tail_cs pbias_t_copy vdds_copy vdds_copy sg13_lv_pmos w=0.5u l=4u
xtail6 tail_cs pbias_t_copy vdds_copy vdds_copy sg13_lv_pmos w=0.5u l=4u
vtail tail_cs tail_level 0
vtail_level tail_level 0 dc 0.75
htail tail_ua 0 vtail 1e6

* fractional frequency deviation, a_nbias v(nbias) + a_tail v(tail_ua)
* The gains are set from the transients before the frequency noise is run.
efm_nbias fm fm_tail nbias 0 0
efm_tail fm_tail 0 tail_ua 0 0

* poly resistor noise check: 1 uA into a kit rppd and a kit rhigh, whose
* thermal noise at the open node must be 4kTR at 100 kHz, above the
* resistors' flicker noise
irp 0 rtest 1u
xrp rtest 0 0 rppd w=0.5u l=20u
irh 0 rtest_high 1u
xrh rtest_high 0 0 rhigh w=0.5u l=2u
btemp temperature 0 v=temper

* ring start: a 20 fC kick across the last stage at 1 ns, since an .ic of
* the ring nodes also seeds the operating point, which then failed
ikick outn outp pulse(0 2u 1n 1n 1n 8n)

* starts for the operating point, which .noise solves again before each
* analysis: from zero the first iteration left the sink's nodes at nan, and
* at slow_cold gmin and source stepping failed with enable_control in place
* unless nearly every bias node had a start
* values from slow_cold, which also serve typical and fast_hot
.nodeset v(xsink.bc)=0.33 v(xsink.ref)=0.41 v(xsink.xr)=0.18 v(xsink.xo)=0.17 v(xsink.xc)=0.28
.nodeset v(ibias)=0.35 v(xin.casn)=0.68 v(xin.vdds)={vdd} v(xptat.kick)={vdd}
.nodeset v(pbias)=0.48 v(pbias_t)=0.51
.nodeset v(xptat.vs)={vdd} v(xptat.ncas)=0.71 v(xptat.ng)=0.34 v(xptat.d2)=0.34 v(xptat.s)=0.06 v(xptat.off)=0
.nodeset v(xota.vdds)={vdd} v(xota.vdsu)={vdd} v(xota.boost)={vdd} v(xota.dly)={vdd} v(xota.tail)=0.88
.nodeset v(xota.mir)=0.47 v(xota.m1)=0.12 v(xota.m2)=0.13 v(xota.outi)=0.65 v(xota.out)=0.59 v(xota.rz)=0.59
.nodeset v(xota.dmid)=0.09 v(nbias)=0.67 v(vrep)=0.30
.nodeset v(xcore.vdds)={vdd} v(xcore.r1p)=0.09 v(xcore.r1n)=0.09 v(xcore.r2p)=0.09 v(xcore.r2n)=0.09
.nodeset v(xcore.r3p)=0.09 v(xcore.r3n)=0.09 v(outp)=0.09 v(outn)=0.09
.nodeset v(xbuf.vsw)={vdd} v(xbuf.cs)=0.64 v(xbuf.na)=0.51 v(xbuf.nb)=0.51 v(xbuf.pm)=0.38
.nodeset v(xbuf.hold)={vdd} v(xbuf.vgate)={vdd} v(phase_out)=0.38 v(clk)={vdd}
.nodeset v(ena)={vdd} v(ena_n)=0 v(power_down)=0 v(present)={vdd} v(xenable.vsd)={vdd}
.nodeset v(xenable.enl)={vdd} v(xenable.enl_n)=0 v(xenable.le)={vdd} v(xenable.le_n)=0
.nodeset v(xenable.go)={vdd} v(xenable.go_n)=0 v(xenable.raw)={vdd} v(xenable.raw_n)=0
.nodeset v(xenable.lost)=0 v(xenable.present_n)=0 v(xenable.cl_n)=0 v(xenable.vnone)=0
.nodeset v(xenable.det)={vdd} v(xenable.vok)={vdd} v(xenable.t1)={vdd} v(xenable.t2)={vdd}
.nodeset v(xenable.pu)={vdd} v(xenable.ls)={vdd} v(xenable.lh)={vdd} v(xenable.cc)={vdd} v(xenable.ec)={vdd}
.nodeset v(xenable.lg)=0.37 v(xenable.vt)=0.41 v(xenable.vdm)=0.27 v(xenable.ca)=0.30 v(xenable.ea)=0.29

.control
* sparse, since KLU breaks .noise
option sparse
set filetype=ascii

* balanced level of the ring and the tails' common source at the operating point
op
let cm_level = v(xcore.r1p)
let cs_level = v(xwide.cs)
let supply_drop = v(vdd) - v(xcore.vdds)
let poly_r = v(rtest)/1e-6
let high_r = v(rtest_high)/1e-6
let kt = 1.380649e-23*(v(temperature) + 273.15)
let tail_op_ua = v(tail_ua)
echo "balanced_level_v = $&cm_level"
let drop_mv = 1e3*supply_drop
echo "switch_drop_mv = $&drop_mv"
echo "tail_current_ua = $&tail_op_ua"
set tail_op = "$&tail_op_ua"
alter vcm dc = $&cm_level
alter vtail_level dc = $&cs_level

* differential output noise of each cell size, 100 kHz to 10 GHz
* the analyses' plots are named in order: noise1 and noise2 for the wide
* cell, noise3 and noise4 for the long one, noise5 and noise7 for the
* resistors
noise v(widep,widen) vcm dec 20 100k 10g
noise v(longp,longn) vcm dec 20 100k 10g
noise v(rtest) vcm dec 10 1k 100k
noise v(rtest_high) vcm dec 10 1k 100k
let wide_noise = noise2.onoise_total
let long_noise = noise4.onoise_total
let poly_ratio = noise5.onoise_spectrum[20]/sqrt(4*op1.kt*op1.poly_r)
let high_ratio = noise7.onoise_spectrum[20]/sqrt(4*op1.kt*op1.high_r)
let wide_noise_uv = 1e6*wide_noise
let long_noise_uv = 1e6*long_noise
let wide_low_nv = 1e9*noise1.onoise_spectrum[0]
let wide_density_nv = 1e9*noise1.onoise_spectrum[20]
let long_density_nv = 1e9*noise3.onoise_spectrum[20]
echo "wide_noise_uv = $&wide_noise_uv"
echo "long_noise_uv = $&long_noise_uv"
echo "wide_density_100khz_nv = $&wide_low_nv"
echo "wide_density_1mhz_nv = $&wide_density_nv"
echo "long_density_1mhz_nv = $&long_density_nv"
echo "rppd_noise_ratio = $&poly_ratio"
echo "rhigh_noise_ratio = $&high_ratio"

* noise of the tails' lines at 10 kHz (noise9 and noise11)
noise v(pbias) vcm dec 1 1k 100k
noise v(pbias_t) vcm dec 1 1k 100k
let pbias_nv = 1e9*noise9.onoise_spectrum[1]
let pbias_t_nv = 1e9*noise11.onoise_spectrum[1]
echo "pbias_noise_10khz_nv = $&pbias_nv"
echo "pbias_t_noise_10khz_nv = $&pbias_t_nv"

* running ring, kicked at 1 ns, over three windows of eight cycles:
* nominal from 1.0 us, ibias 3 % up from 3.9 us and vref 3 % up as well from
* 6.3 us, each 1.5 us after its step; each gives the frequency with the mean
* nbias and tail current
* eight, because ten cycles at fast_hot (7.2 MHz) ran into the next step
* ibias moves the tails and, through the replica loop, nbias; vref moves
* nbias alone, so it gives the frequency's slope against nbias, and the
* ibias step less that part gives its slope against the tails at fixed nbias
save v(xcore.r1p) v(xcore.r1n) v(xcore.r2p) v(xcore.r2n) v(xcore.r3p) v(xcore.r3n) v(outp) v(outn) v(nbias) v(tail_ua)
tran 1n 7.8u
let first = v(xcore.r1p) - v(xcore.r1n)
meas tran ta1 when first=0 rise=1 td=1.0u
meas tran tb1 when first=0 rise=9 td=1.0u
meas tran ta2 when first=0 rise=1 td=3.9u
meas tran tb2 when first=0 rise=9 td=3.9u
meas tran ta3 when first=0 rise=1 td=6.3u
meas tran tb3 when first=0 rise=9 td=6.3u
meas tran nbias1 avg v(nbias) from=ta1 to=tb1
meas tran nbias2 avg v(nbias) from=ta2 to=tb2
meas tran nbias3 avg v(nbias) from=ta3 to=tb3
meas tran tail1 avg v(tail_ua) from=ta1 to=tb1
meas tran tail2 avg v(tail_ua) from=ta2 to=tb2
let freq1 = 8/(tb1 - ta1)
let freq2 = 8/(tb2 - ta2)
let freq3 = 8/(tb3 - ta3)
let ring_freq = freq1/1e6
echo "ring_freq_mhz = $&ring_freq"
let ibias_df = freq2/freq1 - 1
let ibias_dtail = tail2/tail1 - 1
let ibias_dnbias = nbias2 - nbias1
let vref_df = freq3/freq2 - 1
let vref_dnbias = nbias3 - nbias2
let tail_sensitivity = ibias_df/ibias_dtail
let swing_sensitivity = vref_df/0.03
let nbias_gain = vref_df/vref_dnbias
let fixed_nbias_gain = (ibias_df - nbias_gain*ibias_dnbias)/ibias_dtail
let ibias_df_pct = 100*ibias_df
let ibias_dtail_pct = 100*ibias_dtail
let ibias_dnbias_mv = 1e3*ibias_dnbias
let vref_df_pct = 100*vref_df
let vref_dnbias_mv = 1e3*vref_dnbias
echo "ibias_step_freq_pct = $&ibias_df_pct"
echo "ibias_step_tail_pct = $&ibias_dtail_pct"
echo "ibias_step_nbias_mv = $&ibias_dnbias_mv"
echo "vref_step_freq_pct = $&vref_df_pct"
echo "vref_step_nbias_mv = $&vref_dnbias_mv"
echo "tail_sensitivity = $&tail_sensitivity"
echo "swing_sensitivity = $&swing_sensitivity"
echo "nbias_sensitivity_per_v = $&nbias_gain"
echo "tail_sensitivity_fixed_nbias = $&fixed_nbias_gain"

* slew of each stage's differential output at its crossings in the nominal
* window, eight rising and eight falling crossings after 1.0 us
foreach stage 1 2 3 4
  if $stage = 4
    set plus = outp
    set minus = outn
  else
    set plus = xcore.r{$stage}p
    set minus = xcore.r{$stage}n
  end
  let diff = v($plus) - v($minus)
  let rate = deriv(diff)
  let total = 0
  foreach edge 1 2 3 4 5 6 7 8
    meas tran tr when diff=0 rise=$edge td=1.0u
    meas tran sr find rate at=tr
    meas tran tf when diff=0 fall=$edge td=1.0u
    meas tran sf find rate at=tf
    let total = total + abs(sr) + abs(sf)
  end
  let slew = total/16
  let slew_us = slew/1e6
  echo "slew_{$stage}_v_per_us = $&slew_us"
end

* frequency noise, 10 Hz to 1 MHz, with each device's part, for
* scripts/jitter.tcl (noise13), and the tail current's parts at 1, 10 and
* 100 kHz (noise15)
let tail_gain = fixed_nbias_gain/$tail_op
save all
alter efm_nbias gain = $&nbias_gain
alter efm_tail gain = $&tail_gain
noise v(fm) vcm dec 10 10 1meg 1
setplot noise13
write fm_noise.raw
noise v(tail_ua) vcm dec 1 1k 100k 1
setplot noise15
write tail_noise.raw
.endc
.end
