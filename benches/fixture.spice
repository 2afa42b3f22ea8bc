* Bench fixture around boundswing

* Supply, reference and pin impedances
vdd VDD 0 {vdd}
vcm_src vcm_src 0 0.9
rvcm vcm_src VCM 100
rpd pd_src PD 1k
rclk clk_src CLK 1k
rinp inp_src INP 1k
rinn inn_src INN 1k

* Gain select, 4, 2 or 1, changed to gain_next at gain_at where a bench asks for it
.param gain=4 gain_next=0 gain_at=1
.func gain_msb(g) {g < 1.5 ? vdd : 0}
.func gain_lsb(g) {g > 1.5 && g < 3 ? vdd : 0}
vgain1 gain1_src 0 pwl(0 {gain_msb(gain)} {gain_at} {gain_msb(gain)}
+ {gain_at + 2n} {gain_msb(gain_next > 0 ? gain_next : gain)})
vgain0 gain0_src 0 pwl(0 {gain_lsb(gain)} {gain_at} {gain_lsb(gain)}
+ {gain_at + 2n} {gain_lsb(gain_next > 0 ? gain_next : gain)})
rgain1 gain1_src GAIN1 1k
rgain0 gain0_src GAIN0 1k

xdut VDD 0 INP INN VCM CLK PD GAIN1 GAIN0 READY OUTP OUTN boundswing

* SAR switch and its DAC, the switch's gates driven through 1 kohm
rdac_on dac_on dac_gate 1k
rdac_off dac_off dac_gate_b 1k
.include sar_dac.spice
