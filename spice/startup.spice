* Start switch and power-on reset

.subckt startup vin vout vmax gnd vref rst_n hold

* start switch and its mirror
* The mirror is 40 to 1, so 5 uA of reference gives about 200 uA, and the reference flows only during hold.
Xstart vout start_gate vin vmax sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
Xstart_ref start_gate start_gate vin vmax sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
Xstart_sink start_gate hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
Xstart_off start_gate hold vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* reset divider
* Equal 100 um segments keep the ratio free of the resistor's voltage coefficient.
* The 19 um segment trims the release to 1.57 V, and the 22 um segment, shorted during hold,
* sets the hysteresis together with the comparator's own dead band.
Xdiv_top1 vout top1 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_top2 top1 top2 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_top3 top2 top3 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_top4 top3 top4 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_top5 top4 top5 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_top6 top5 top6 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_top7 top6 top7 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_top8 top7 top8 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_top9 top8 top9 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_top10 top9 top10 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_top11 top10 top11 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_top12 top11 top12 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_top13 top12 sense gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_bottom1 sense bottom1 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_bottom2 bottom1 bottom2 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_bottom3 bottom2 bottom3 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_bottom4 bottom3 bottom4 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_bottom5 bottom4 bottom5 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_bottom6 bottom5 bottom6 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_bottom7 bottom6 bottom7 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_bottom8 bottom7 bottom8 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xdiv_bottom9 bottom8 hysteresis gnd sky130_fd_pr__res_xhigh_po w=0.35 l=19
Xdiv_hysteresis hysteresis gnd gnd sky130_fd_pr__res_xhigh_po w=0.35 l=22
Xhysteresis_short hysteresis below gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator bias
* Twelve 20 um devices in series set about 40 nA without a resistor, and the tail mirrors it.
Xbias1 bias1 gnd vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias2 bias2 gnd bias1 vout sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias3 bias3 gnd bias2 vout sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias4 bias4 gnd bias3 vout sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias5 bias5 gnd bias4 vout sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias6 bias6 gnd bias5 vout sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias7 bias7 gnd bias6 vout sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias8 bias8 gnd bias7 vout sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias9 bias9 gnd bias8 vout sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias10 bias10 gnd bias9 vout sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias11 bias11 gnd bias10 vout sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias12 bias_mirror gnd bias11 vout sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias_diode bias_mirror bias_mirror gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtail tail bias_mirror gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator
* NMOS inputs, because a 0.6 V common mode leaves a PMOS pair no headroom at 1.45 V.
* vref sits on the mirror side, so below_raw rises with vout whenever the tail has no current yet.
Xinput_ref mirror vref tail gnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinput_sense below_raw sense tail gnd sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_mirror mirror mirror vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_below below_raw mirror vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset outputs on vout
Xrst_p rst_n below_raw vout vout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrst_n rst_n below_raw gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbelow_p below rst_n vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbelow_n below rst_n gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up gate on vout
* The pull-up stack has its own gate node, because its gate capacitance couples a fast vin edge
* into whatever drives it while vout is still near 0 V. The 1.25 pF keeps that kick near 0.2 V.
Xpull_gate_hold pull_gate gnd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xpull_gate_p pull_gate below vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull_gate_n pull_gate below gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold pull-up
* Six 20 um devices in series keep the pull-up near 20 nA at 3.5 V once released.
* The pull-up is not latched, so hold follows rst_n from any initial state.
Xpull1 pull1 pull_gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
Xpull2 pull2 pull_gate pull1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
Xpull3 pull3 pull_gate pull2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
Xpull4 pull4 pull_gate pull3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
Xpull5 pull5 pull_gate pull4 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
Xpull6 hold_weak pull_gate pull5 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
Xrelease hold_weak rst_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* hold buffer on vmax
* The buffer runs from vmax, not vin, so that hold is driven low by a full gate
* swing when the input has fallen below the output (0.8 V input in ratio 3).
* At power-up vmax follows vin through the vin leg's junction until hold
* closes that leg.
* The first stage is long to limit its crossbar current while hold_weak moves slowly.
Xhold_b_p hold_b hold_weak vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
Xhold_b_n hold_b hold_weak gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
Xhold_p hold hold_b vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xhold_n hold hold_b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends startup
