RobustRingClock loop: replica-bias loop gain by double injection at nbias
.include cells/ring_core.spice
.include benches/ibias_sink.spice

vdd vdd 0 {vdd}

* sources
xsink pbias 0 ibias_sink
vvref vref_src 0 0.3
rvref vref_src vref 10k
vvtune vtune_src 0 0.65
rvtune vtune_src vtune 10k
vvb vb_src 0 1.0
rvb vb_src vb 10k
ven en_src 0 {vdd}
ren en_src en 1k

* the sink feeds the input diodes directly: bias_input only passes the
* reference into them, and with it in place the operating point failed
* at some corners

* phase on vdd keeps both latches transparent, since there is no clock buffer
* the amplifier's run comes from en here, because the timer nodes, charged
* to vdd with no dc path, leave the operating point unsolved
xenable vdd 0 en pbias vref vdd ena ena_n present timer_run timer_run_n clk_en clk_en_n power_down enable_control
xptat vdd 0 present power_down en pbias pbias_t bias_ptat
xota vdd 0 power_down en 0 pbias vref vrep nbias_ota pbias_t bias_ota

* amplifier rails
* two more amplifiers with their replica input held 50 mV off vref either
* way, about five times the regulation window, so that each output sits at
* the end it can reach at this corner with the inputs at their working level
vdown vrep_down vref dc 0.05
xdown vdd 0 power_down en 0 pbias vref vrep_down nbias_down pbias_t bias_ota
vup vrep_up vref dc -0.05
xup vdd 0 power_down en 0 pbias vref vrep_up nbias_up pbias_t bias_ota

* loop broken between the output stage and the loads,
* with series voltage and shunt current injection
vinj nbias_ota nbias dc 0 ac 1
iinj 0 nbias dc 0 ac 0

* the ring sits at its balanced operating point, not oscillating; that is
* acceptable here, since its loads still present their gates to nbias
xcore vdd 0 power_down pbias pbias_t nbias vtune vb outp outn vrep pbias pbias_t ring_core

* bias nodes start near their values; .nodeset, since the operating point ignores .ic
.nodeset v(pbias)={vdd-0.55} v(pbias_t)={vdd-0.55} v(vrep)=0.3
.nodeset v(nbias)=0.75 v(nbias_ota)=0.75 v(xota.out)=0.4
.nodeset v(nbias_down)=0.75 v(xdown.out)=0.1 v(nbias_up)=0.6 v(xup.out)={vdd-0.2}

.control
op
let nbias_op = v(nbias)
let out_op = v(xota.out)
let vrep_op = v(vrep)
let out_low = v(xdown.out)
let out_high = v(xup.out)
let nbias_high = v(nbias_down)
echo "nbias_v = $&nbias_op"
echo "ota_out_v = $&out_op"
echo "vrep_v = $&vrep_op"
let headroom = out_op - out_low
if out_high - out_op < headroom
  let headroom = out_high - out_op
end

* with the output low the stage's nmos is off, so that copy's nbias is
* the highest the stage reaches; the loop rails there before the amplifier does
if nbias_high - nbias_op < headroom
  let headroom = nbias_high - nbias_op
end
echo "ota_low_v = $&out_low"
echo "ota_high_v = $&out_high"
echo "nbias_high_v = $&nbias_high"
echo "headroom_v = $&headroom"

* voltage injection
ac dec 40 10 1g
let va = v(nbias_ota)
let vb = v(nbias)
set vplot = $curplot

* current injection
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 1g
let iv = i(vinj)

* loop gain t = (tv ti - 1) / (tv + ti + 2)
let tv = -{$vplot}.va/{$vplot}.vb
let ti = -iv/(1+iv)
let tloop = (tv*ti-1)/(tv+ti+2)
let tdb = db(tloop)
let tdeg = 180/pi*cph(tloop)
let f = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata loop_gain tdb tdeg
let n = length(tdb)
let dc_gain_db = tdb[0]
let dc_sign = real(tloop[0])
echo "dc_loop_gain_db = $&dc_gain_db"

* first downward crossing of 0 dB, interpolated in log frequency
let k = 0
let found = 0
while k < n-1
  if found = 0
    if tdb[k] >= 0
      if tdb[k+1] < 0
        let x = tdb[k]/(tdb[k]-tdb[k+1])
        let fc = exp(ln(f[k]) + x*(ln(f[k+1])-ln(f[k])))
        let pc = tdeg[k] + x*(tdeg[k+1]-tdeg[k])
        let found = 1
      end
    end
  end
  let k = k + 1
end

* first crossing of -180 degrees
let k = 0
let foundg = 0
let k180 = n
while k < n-1
  if foundg = 0
    if tdeg[k] > -180
      if tdeg[k+1] <= -180
        let x = (tdeg[k]+180)/(tdeg[k]-tdeg[k+1])
        let g180 = tdb[k] + x*(tdb[k+1]-tdb[k])
        let k180 = k+1
        let foundg = 1
      end
    end
  end
  let k = k + 1
end

* the margin is taken from the largest loop gain at or beyond the crossing,
* so that a resonance above it is not missed; with no crossing up to 1 GHz,
* from the largest gain above the unity-gain frequency, which bounds it from
* below over the swept band
let kfrom = k180
let gmax = -1000
if foundg = 1
  let gmax = g180
end
if foundg = 0
  if found = 1
    let kfrom = n-1
  end
  let k = 0
  while k < n
    if kfrom = n-1
      if f[k] > fc
        let kfrom = k
      end
    end
    let k = k + 1
  end
end
let k = kfrom
while k < n
  if tdb[k] > gmax
    let gmax = tdb[k]
  end
  let k = k + 1
end
let gm = -gmax

* a loop gain that is not positive at dc is positive feedback and gets no margin
if dc_sign <= 0
  echo "loop gain at dc is not positive"
  let found = 0
end
if found = 1
  let pm = 180 + pc
  let ugf = fc/1e3
  echo "phase_margin_deg = $&pm"
  echo "ugf_khz = $&ugf"
  if foundg = 0
    echo "phase does not reach -180 degrees up to 1 GHz"
  end
  if kfrom < n
    echo "gain_margin_db = $&gm"
  end
else
  echo "no unity-gain crossing found"
end
.endc
.end
