bias_ref start-up after a slow supply ramp and after a pd pulse

.include ip/bias_ref.spice

* Ramp the supply, then pulse pd
* The supply ramps over 100 us with pd low, then pd is asserted from 110 us to 115 us.
VSUP VDD 0 PWL(0 0 100u {vdd})
VPD pd_src 0 PWL(0 0 110u 0 110.002u {vdd} 115u {vdd} 115.002u 0)
VPDB pdb_src 0 PWL(0 0 100u {vdd} 110u {vdd} 110.002u 0 115u 0 115.002u {vdd})
RPD pd_src pd 1k
RPDB pdb_src pd_b 1k

* Place the reference
xbias VDD 0 pd pd_b vbn vcasn vcasp vbp vbp2 vbn2 vcmfb1_ref vcmfb2_ref bias_ref

* Load each line like the OTA gates
cload_vbn vbn 0 300f
cload_vcasn vcasn 0 300f
cload_vcasp vcasp 0 300f
cload_vbp vbp 0 300f
cload_vbp2 vbp2 0 300f
cload_vbn2 vbn2 0 300f
cload_vcmfb1 vcmfb1_ref 0 300f
cload_vcmfb2 vcmfb2_ref 0 300f

* Probe the resistor value
* A copy of XR1 in bias_ref at 5 uA gives the resistor's value at the corner. Keep its
* size equal to XR1.
ITEST 0 rprobe 5u
XRPROBE rprobe 0 0 sky130_fd_pr__res_high_po w=0.5 l=19.75

.control
set num_threads=1
save v(VDD) v(pd) v(rprobe) v(xbias.rtop)
echo "running the supply ramp and the pd pulse"
tran 2n 130u 0 10n

* Compute the branch current
let rvalue = v(rprobe)[length(v(rprobe)) - 1] / 5u
let iref = v(xbias.rtop) / rvalue * 1e6
echo "resistor probe: $&rvalue ohm"

* Measure after the slow ramp
let iramp = -1
meas tran iramp avg iref from=105u to=109u
if iramp < 0
  echo "error: iref after the ramp was not measured"
  quit 1
end
echo "iref_ramp_ua = $&iramp"

* Measure the pd release and the final current
let trel = -1
let ifinal = -1
let vhalf = 0.5 * v(VDD)[length(v(VDD)) - 1]
meas tran trel when v(pd)=$&vhalf fall=1 from=114u
meas tran ifinal avg iref from=127u to=130u
if (trel < 0) | (ifinal <= 0)
  echo "error: pd release or final current was not measured"
  quit 1
end

* Find the last exit from the 1% band
let ilow = 0.99 * ifinal
let ihigh = 1.01 * ifinal
let tlow = -1
meas tran tlow when iref=$&ilow cross=last from=$&trel
if tlow < 0
  echo "error: the current never reached the 1% band"
  quit 1
end
let ipeak = -1
meas tran ipeak max iref from=$&trel to=130u
if ipeak < 0
  echo "error: the peak current after release was not measured"
  quit 1
end
let thigh = 0
if ipeak > ihigh
  let thigh = -1
  meas tran thigh when iref=$&ihigh cross=last from=$&trel
  if thigh < 0
    echo "error: the overshoot above the 1% band was not measured"
    quit 1
  end
end
let tsettle = tlow
if thigh > tlow
  let tsettle = thigh
end
let startus = (tsettle - trel) * 1e6
echo "start_us = $&startus"
quit 0
.endc

.end
