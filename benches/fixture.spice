* Bench fixture around boundswing

* Supply, reference and pin impedances
vdd VDD 0 {vdd}
vcm_src vcm_src 0 0.9
rvcm vcm_src VCM 100
rpd pd_src PD 1k
rclk clk_src CLK 1k
rinp inp_src INP 1k
rinn inn_src INN 1k

xdut VDD 0 INP INN VCM CLK PD READY OUTP OUTN boundswing

* SAR switch and its DAC, the switch's gates driven through 1 kohm
rdac_on dac_on dac_gate 1k
rdac_off dac_off dac_gate_b 1k
.include sar_dac.spice
