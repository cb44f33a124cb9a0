* Power stage of anchor-ratio

* Bootstrapped NMOS switch between a and b. While on, its gate sits one
* bootstrap-capacitor voltage (about vout) above a and its isolated p-well
* is tied to a, so the overdrive does not depend on the switch's own node
* voltage. While off, gate and p-well are at ground.
* Gate and bootstrap top are held by charge alone while on. With a at 3.5 V
* they peak at 4.95 V (tt), 4.89 V (ss_cold) and 5.00 V (ff_hot), and lose
* 57 mV in 1 ms at ff_hot (benches/switch_cell.sp). Well and a 3.5 V, clamp
* below vmax, pgate on the well while on and on top while off.
.subckt power_stage_switch a b on hold vout vmax gnd sub
* main switch, p-well on well
Xmain b g a well sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

* bootstrap capacitor, top plate on top
* The p-well sits in a deep n-well on top. Its junctions and the capacitor's
* bottom plate come from the layout's extraction as capacitors. The kit's
* pw2dn and ps2dn diodes are not used, because their series resistance works
* out near 1e-11 ohm at these areas and ngspice then loses up to 15 uA at
* their internal node.
Xboot top well sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* complement of on, from vout
Xinv_p off on vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinv_n off on gnd sub sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* recharge while off
Xcharge top g vout top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xwell_off well off gnd sub sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  ; weak, to limit shoot-through from a while the gate falls

* lift the gate when on
Xlift g pgate top top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xwell_on well g a well sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Xpgate_on pgate on well sub sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5  ; to well, not gnd, so that the lift PMOS never sees more than about 4.5 V
Xpgate_keep pgate g well well sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84  ; holds pgate once the well has risen past on less a threshold, where Xpgate_on lets go
Xpgate_off pgate g top top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3  ; as strong as the lift, so that the lift opens before the gate falls far and does not drain the bootstrap capacitor

* gate discharge through a cascode on vmax
Xcascode g vmax clamp sub sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
Xgate_off clamp off gnd sub sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5  ; long, because at l=0.5 its leakage at 65 C drains the gate of an on switch by 0.36 V in 1 ms

* held off while hold is asserted
Xgate_hold clamp hold gnd sub sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
Xwell_hold well hold gnd sub sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends power_stage_switch

* Plain NMOS switch between a bottom plate b and ground a. The source is at
* ground, so a gate driven to vout gives the overdrive of the bootstrapped cell
* with no bootstrap. The ports are those of power_stage_switch, and vmax is unused.
* Peak node voltages to ground: g at vout, b at about 3.1 V while off.
.subckt power_stage_ground_switch a b on hold vout vmax gnd sub
* main switch, p-well on a
* Four top-plate widths in parallel give 94 ohm against 449 ohm for a top-plate
* switch at vout (single-cell transient at tt, vout 1.8 V). The ground switch
* then carries at most a fifth of the resistance of a string that discharges
* through it.
Xmain1 b g a a sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
Xmain2 b g a a sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
Xmain3 b g a a sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
Xmain4 b g a a sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

* The switch sits in its own p-well on a, in a deep n-well on vout, to keep
* its body current off the substrate. A turn-on from b at up to 3.1 V drives
* impact-ionization current into the body, and b below ground forward-biases
* the drain junction into the p-well. The junctions come from extraction.

* complement of on, from vout
Xinv_p off on vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinv_n off on gnd sub sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate drive from vout, off while hold is asserted
Xhold_p feed hold vout vout sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
Xdrive_p g off feed vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak, so that the switch conducts 1.6 ns after on at tt and does not beat S1 and S2 at phase A of ratio 1
Xdrive_n g off gnd sub sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhold_n g hold gnd sub sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends power_stage_ground_switch

.subckt power_stage vin vout gnd vmax hold sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 gsel_vin gsel_vout sub nwell

* flying capacitors, 50 pF each
Xc1 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Xc2 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* switches S1 to S11
Xs1 vin t1 sw1 hold vout vmax gnd sub power_stage_switch
Xs2 vin t2 sw2 hold vout vmax gnd sub power_stage_switch
Xs3 vout b1 sw3 hold vout vmax gnd sub power_stage_switch
Xs4 vout b2 sw4 hold vout vmax gnd sub power_stage_switch
Xs5 vout t1 sw5 hold vout vmax gnd sub power_stage_switch
Xs6 t2 b1 sw6 hold vout vmax gnd sub power_stage_switch
Xs7 gnd b2 sw7 hold vout vmax gnd sub power_stage_ground_switch
Xs8 vout t2 sw8 hold vout vmax gnd sub power_stage_switch
Xs9 gnd b1 sw9 hold vout vmax gnd sub power_stage_ground_switch
Xs10 vin b1 sw10 hold vout vmax gnd sub power_stage_switch
Xs11 vin b2 sw11 hold vout vmax gnd sub power_stage_switch

* vmax selector, both wells on vmax through nwell
Xsel_vin vmax gsel_vin vin nwell sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
Xsel_vout vmax gsel_vout vout nwell sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* vmax decoupling
Xdecap vmax sub sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends power_stage
