* Regulation comparator noise estimate

* This figure is an estimate, because ngspice has no periodic noise analysis. The divider
* and input pair are biased at the decision point with the sampling switches closed, and
* each drain is loaded by 100 kohm, so that the drain bandwidth is close to that of a 1 ns
* integration. Flicker noise below 100 kHz is left out, because it drifts slowly against
* the 2 MHz decisions. Device sizes follow spice/regulation.spice.

.param vdd=1.8

* Supply the rail and the reference
Vrail rail_src 0 {vdd}
Rrail rail_src vout 10
Vref ref_src 0 0.6 ac 1
Rref ref_src vref 1k

* Divider at the decision point
XCtop1 tap vout sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCtop2 tap vout sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
Xtrim vout tap vout vout sky130_fd_pr__pfet_01v8 w=1 l=1.38 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCtrim tap vout sky130_fd_pr__cap_mim_m3_1 w=1.2 l=0.95
XCbot1 gate_tap 0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCbot2 gate_tap 0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCbot3 gate_tap 0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCbot4 gate_tap 0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
Xtapr tap 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold the tap at vref through 1 Gohm, whose noise corner (near 2 kHz) lies below the band
Vbias bias 0 0.6
Rbias bias tap 1G

* Reference hold capacitors
XCref1 gate_ref 0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCref2 gate_ref 0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCref3 gate_ref 0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCref4 gate_ref 0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* Sampling switches, closed
Xsamt tap vout gate_tap 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsamr vref vout gate_ref 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input pair with the tail on
Xtail source 0 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin1 drain1 gate_tap source vout sky130_fd_pr__pfet_01v8 w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin2 drain2 gate_ref source vout sky130_fd_pr__pfet_01v8 w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Drain loads of 100 kohm in place of the integrating latch
XRload1 drain1 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=13.6
XRload2 drain2 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=13.6

.options sparse

.control
op
let vtap = v(gate_tap)
let vsource = v(source)
echo "tap_bias = $&vtap"
echo "source_bias = $&vsource"
if abs(vtap - 0.6) > 0.01
  echo "error: the tap is not biased at vref"
  quit 1
end

* Find the gain from the reference to the drains at 100 kHz
ac dec 10 100k 10G
let gain = abs(v(drain1) - v(drain2))
let gain_low = gain[0]
echo "pair_gain = $&gain_low"
set pair_gain = $&gain_low
if gain_low < 1
  echo "error: the input pair has no gain at its bias point"
  quit 1
end

* Integrate the output noise from 100 kHz to 10 GHz
noise v(drain1, drain2) Vref dec 20 100k 10G
setplot noise2
let input_noise_uv = onoise_total / $pair_gain * 1e6
let vout_noise_uv = 3 * input_noise_uv
echo "input_noise_uv = $&input_noise_uv"
echo "vout_noise_uv = $&vout_noise_uv"
.endc

.end
