Reference sink current and output impedance at the input diode's level
.include benches/ibias_sink.spice

xsink pin 0 ibias_sink
* the pin sits one diode drop (about 0.55 V) below the supply
vpin pin 0 dc {vdd-0.55} ac 1

.control
op
let isink = -i(vpin)

* a sink that draws no current has no output impedance to report
if isink > 1e-9
  let current_ua = isink * 1e6
  echo "sink_current_ua = $&current_ua"

  * the real part of the pin admittance leaves out the 1 pF on the pin
  ac lin 1 1 1
  let conductance = real(-i(vpin))
  if conductance > 0
    let impedance_mohm = 1e-6 / conductance
    echo "sink_impedance_mohm = $&impedance_mohm"
  end
end
.endc
.end
