* tails' bias lines, filtered from the input diodes and held against vdd
.subckt bias_filter vdd vss ena_n clk_en clk_en_n pbias pbias_t pbias_line pbias_t_line

* the diodes' nodes carry the ibias pin's capacitance to vss, so after a
* supply step they lag it by about 0.1 us; each line follows them only
* through its resistor (about 12 us) and otherwise moves with vdd on its
* capacitor, which is large against the line's wire and resistor body
* the resistor bodies sit over an n-well on vdd, so that their own
* capacitance moves with the line too
xrc pbias pbias_line vdd rhigh w=0.5u l=1800u
xcc pbias_line vdd cap_cmim w=30u l=30u
xrt pbias_t pbias_t_line vdd rhigh w=0.5u l=1800u
xct pbias_t_line vdd cap_cmim w=26u l=26u

* bypass until clk is released, so that both lines settle with the diodes
* at enable and after a lost reference
xbcn pbias clk_en_n pbias_line vss sg13_lv_nmos w=1u l=0.13u
xbcp pbias clk_en pbias_line vdd sg13_lv_pmos w=1u l=0.13u
xbtn pbias_t clk_en_n pbias_t_line vss sg13_lv_nmos w=1u l=0.13u
xbtp pbias_t clk_en pbias_t_line vdd sg13_lv_pmos w=1u l=0.13u

* parked on vss while disabled, as the diodes' nodes are, since the
* capacitors would otherwise lift both lines with vdd at power-up
xpl pbias_line ena_n vss vss sg13_lv_nmos w=0.15u l=0.5u
xpt pbias_t_line ena_n vss vss sg13_lv_nmos w=0.15u l=0.5u
.ends bias_filter
