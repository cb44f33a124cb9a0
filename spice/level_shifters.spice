* Level shifters from vout to vmax

* Cross-coupled shifter. out is the complement of in at the vmax level.
* The pull-downs are 40 times stronger than the cross-coupled loads, so the shifter flips from vout = 1.45 V against vmax = 3.5 V.
.subckt level_shifters_cell in inb out outb vmax gnd
Xdown_out out in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
Xdown_outb outb inb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
Xload_out out outb vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
Xload_outb outb out vmax vmax sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends level_shifters_cell

.subckt level_shifters vout vmax gnd hold sel_vin sel_vout gsel_vin gsel_vout

* input complements from vout
Xinv_vin_p sel_vin_b sel_vin vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinv_vin_n sel_vin_b sel_vin gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv_vout_p sel_vout_b sel_vout vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinv_vout_n sel_vout_b sel_vout gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate of the vin leg, low while sel_vin
Xvin_leg sel_vin sel_vin_b gsel_vin gsel_vin_b vmax gnd level_shifters_cell

* gate of the vout leg, low while sel_vout
Xvout_leg sel_vout sel_vout_b gsel_vout gsel_vout_b vmax gnd level_shifters_cell

* hold puts vmax on vin and opens the vout leg
Xhold_vin gsel_vin hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
Xhold_vout gsel_vout_b hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
.ends level_shifters
