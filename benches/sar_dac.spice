* SAR switch and capacitor DAC

* Pass each output to its DAC
* The TG is 16/32 so that the DAC follows the output at mid-rail at ss_cold, where it measures
* about 50 kohm (57 ns on the DAC in a 970 ns window). At 1/2 it measured 0.8 Mohm there, and
* the DAC ended its window up to 116 mV from the output.
xsw_pn OUTP dac_gate DACP 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xsw_pp OUTP dac_gate_b DACP VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
xsw_nn OUTN dac_gate DACN 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xsw_np OUTN dac_gate_b DACN VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58

* Take up the channel charge on the DAC side with half-size dummies
* Without them the opening edge put 9 mV of signal-dependent charge on the DACs at ss_cold.
xdm_pn DACP dac_gate_b DACP 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdm_pp DACP dac_gate DACP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xdm_nn DACN dac_gate_b DACN 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdm_np DACN dac_gate DACN VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58

* Sample on 1 pF a side
xdac_p DACP 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xdac_n DACN 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
