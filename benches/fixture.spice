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

* SAR switch sized like the SAR's own, 1 pF capacitor DAC behind it
rdac_on dac_on dac_gate 1k
rdac_off dac_off dac_gate_b 1k
xsw_pn OUTP dac_gate DACP 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw_pp OUTP dac_gate_b DACP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsw_nn OUTN dac_gate DACN 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw_np OUTN dac_gate_b DACN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdac_p DACP 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xdac_n DACN 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
