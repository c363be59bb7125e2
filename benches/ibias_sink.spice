* pmu reference sink, bench part only
.subckt ibias_sink out vss pin_capacitance=1p

* trimmed reference and cascode bias
iref vss ref 1u
ibc vss bc 1u
xb bc bc vss vss sg13_lv_nmos w=4u l=4u
* each offset gives the device below it about 0.2 V of vds, so the current holds down to 0.4 V on the pin
vcas cas bc 0.2
vcas2 cas2 cas 0.2

* reference side, mirror gate taken above the cascode so both mirror devices see the same vds
* 2u by 8u raises the mirror's vgs enough to keep the reference cascode saturated when fast and hot
xcr ref cas xr vss sg13_lv_nmos w=4u l=4u
xmr xr ref vss vss sg13_lv_nmos w=2u l=8u

* output side, double cascode because a long single one stays near 150 MOhm
xco2 out cas2 xc vss sg13_lv_nmos w=4u l=4u
xco xc cas xo vss sg13_lv_nmos w=4u l=4u
xmo xo ref vss vss sg13_lv_nmos w=2u l=8u

cpin out vss {pin_capacitance}
.ends ibias_sink
