* Clock delay line

.subckt clock_delay vout gnd clk clk_buffered clk_dead clk_order

* Input buffer
* clk_buffered also clocks the controller, whose kit flip-flops misbehave on
* the 5 ns edges of the bench clock.
Xin1n clk_b clk gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak input stage for the 5 ns clock edges
Xin1p clk_b clk vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin2n clk_buffered clk_b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ also drives the controller clock
Xin2p clk_buffered clk_b vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin3n clk_buf_b clk_buffered gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin3p clk_buf_b clk_buffered vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xin4n drive clk_buf_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin4p drive clk_buf_b vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RC line
XR1a drive line1 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=125
XR1b line1 tap_dead gnd sky130_fd_pr__res_xhigh_po w=0.35 l=125
XC1 tap_dead gnd sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR2 tap_dead tap_order gnd sky130_fd_pr__res_xhigh_po w=0.35 l=70
XC2 tap_order gnd sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* Dead tap edge detectors
* Each detector node is precharged while its clock half is inactive and discharged by the
* tap only in the other half, so the slow RC edge never drives a crowbar path.
Xdr1 dead_rise tap_dead dead_rise_mid gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr2 dead_rise_mid clk_buffered gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdr3 dead_rise clk_buffered vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdf1 dead_fall tap_dead dead_fall_mid vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdf2 dead_fall_mid clk_buffered vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdf3 dead_fall clk_buffered gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdfin dead_fall_b dead_fall gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdfip dead_fall_b dead_fall vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Dead output latch
Xdl1a clk_dead dead_rise dead_l1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl1b dead_l1 clk_dead_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl1c clk_dead dead_rise vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl1d clk_dead clk_dead_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl2a clk_dead_b dead_fall_b dead_l2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl2b dead_l2 clk_dead gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl2c clk_dead_b dead_fall_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl2d clk_dead_b clk_dead vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Order tap edge detectors
Xor1 order_rise tap_order order_rise_mid gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xor2 order_rise_mid clk_buffered gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xor3 order_rise clk_buffered vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xof1 order_fall tap_order order_fall_mid vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xof2 order_fall_mid clk_buffered vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xof3 order_fall clk_buffered gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xofin order_fall_b order_fall gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xofip order_fall_b order_fall vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Order output latch
Xol1a clk_order order_rise order_l1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xol1b order_l1 clk_order_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xol1c clk_order order_rise vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xol1d clk_order clk_order_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xol2a clk_order_b order_fall_b order_l2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xol2b order_l2 clk_order gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xol2c clk_order_b order_fall_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xol2d clk_order_b clk_order vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends clock_delay
