RobustRingClock delay_noise: timing noise of a delay cell transition, estimated from .noise
.include cells/ring_core.spice
.include cells/delay_cell.spice
.include benches/ibias_sink.spice

vdd vdd 0 {vdd}

* sources, as in the loop bench
xsink pbias 0 ibias_sink
vvref vref_src 0 0.3
rvref vref_src vref 10k
vvtune vtune_src 0 0.65
rvtune vtune_src vtune 10k
vvb vb_src 0 1.0
rvb vb_src vb 10k
ven en_src 0 {vdd}
ren en_src en 1k

* bias and core, with phase on vdd and run from en as in the loop bench, so
* that the operating point needs no timer state
xenable vdd 0 en pbias vref vdd ena ena_n present timer_run timer_run_n clk_en clk_en_n enable_control
xptat vdd 0 present ena_n pbias pbias_t bias_ptat
xota vdd 0 ena_n en 0 pbias vref vrep nbias bias_ota
xcore vdd 0 ena_n pbias pbias_t nbias vtune vb outp outn vrep pbias pbias_t ring_core
cwp outp 0 5f
cwn outn 0 5f

* clock buffer as the last stage's load, held enabled, with its clk load
xbuf vdd 0 ena_n pbias outp outn vdd 0 phase_out clk clock_buffer
xload clk_buffered clk vdd 0 sg13g2_buf_2
cwire clk 0 10f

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

* poly resistor noise check: 1 uA into a kit rppd and a kit rhigh, whose
* thermal noise at the open node must be 4kTR at 100 kHz, above the
* resistors' flicker noise
irp 0 rtest 1u
xrp rtest 0 0 rppd w=0.5u l=20u
irh 0 rtest_high 1u
xrh rtest_high 0 0 rhigh w=0.5u l=2u
btemp temperature 0 v=temper

* ring start, stages held off balance as in the other benches
.ic v(xcore.r1p)=0 v(xcore.r1n)=0.3 v(xcore.r2p)=0.3 v(xcore.r2n)=0
+ v(xcore.r3p)=0 v(xcore.r3n)=0.3 v(outp)=0.3 v(outn)=0

.nodeset v(pbias)={vdd-0.55} v(pbias_t)={vdd-0.55} v(vrep)=0.3
.nodeset v(nbias)=0.75 v(xota.out)={vdd-0.72}

.control
* sparse, since KLU breaks .noise
option sparse

* balanced level of the ring at its operating point
op
let cm_level = v(xcore.r1p)
let supply_drop = v(vdd) - v(xcore.vdds)
let poly_r = v(rtest)/1e-6
let high_r = v(rtest_high)/1e-6
let kt = 1.380649e-23*(v(temperature) + 273.15)
echo "balanced_level_v = $&cm_level"
let drop_mv = 1e3*supply_drop
echo "switch_drop_mv = $&drop_mv"
alter vcm dc = $&cm_level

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

* slew of each stage's differential output at its crossings, from the
* running ring; ten rising and ten falling crossings after 3 us of settling
save v(xcore.r1p) v(xcore.r1n) v(xcore.r2p) v(xcore.r2n) v(xcore.r3p) v(xcore.r3n) v(outp) v(outn)
tran 0.2n 5u
let first = v(xcore.r1p) - v(xcore.r1n)
meas tran ta when first=0 rise=1 td=3u
meas tran tb when first=0 rise=11 td=3u
let freq = 10e-6/(tb - ta)
echo "ring_freq_mhz = $&freq"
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
  foreach edge 1 2 3 4 5 6 7 8 9 10
    meas tran tr when diff=0 rise=$edge td=3u
    meas tran sr find rate at=tr
    meas tran tf when diff=0 fall=$edge td=3u
    meas tran sf find rate at=tf
    let total = total + abs(sr) + abs(sf)
  end
  let slew = total/20
  let slew_us = slew/1e6
  echo "slew_{$stage}_v_per_us = $&slew_us"
end
.endc
.end
