* Regulation comparator

.subckt regulation vout vref gnd clk clk_dead above

* Clock buffers
Xck1n clk_b clk gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak input stage for the 5 ns clock edges
Xck1p clk_b clk vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck2n clk_d clk_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck2p clk_d clk_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck3n clk_3 clk_d gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck3p clk_3 clk_d vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck4n clk_4 clk_3 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck4p clk_4 clk_3 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck5n strobe_b clk_4 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck5p strobe_b clk_4 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck6n strobe strobe_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xck6p strobe strobe_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sample window
Xsw1p sample_mid clk_d vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsw2p sample strobe sample_mid vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsw1n sample clk_d gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw2n sample strobe gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Divider control
Xdd1n dead_b clk_dead gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdd1p dead_b clk_dead vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak input stage for slow edges
Xrstn reset dead_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow edge keeps tap switch injection low
Xrstp reset dead_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrlon reset_low reset gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, top switch waits for the tap switch to open
Xrlop reset_low reset vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtbn1 top_b dead_b nand_mid gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtbn2 nand_mid reset_low gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtbp1 top_b dead_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtbp2 top_b reset_low vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Divider switches
Xtop top top_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtopr top reset gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtapr tap reset gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Divider capacitors
XCtop1 tap top sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCtop2 tap top sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCbot1 gate_tap gnd sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCbot2 gate_tap gnd sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCbot3 gate_tap gnd sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCbot4 gate_tap gnd sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* Ratio trim
* The trim for the pair gate load on the tap is split between a MOS gate and a MIM
* capacitor, because either alone leaves a 20 mV to 40 mV trip shift at the capacitor corners.
Xtrim top tap top top sky130_fd_pr__pfet_01v8 w=1 l=1.38 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCtrim tap top sky130_fd_pr__cap_mim_m3_1 w=1.2 l=0.95

* Top plate wiring and bottom plate, estimated
Cplate top gnd 0.55f

* Reference hold capacitors
XCref1 gate_ref gnd sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCref2 gate_ref gnd sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCref3 gate_ref gnd sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XCref4 gate_ref gnd sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* Sampling switches
Xsamt tap sample gate_tap gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsamr vref sample gate_ref gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* StrongARM latch
Xtail source strobe_b vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin1 drain1 gate_tap source vout sky130_fd_pr__pfet_01v8 w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin2 drain2 gate_ref source vout sky130_fd_pr__pfet_01v8 w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xlp1 out1 out2 drain1 vout sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlp2 out2 out1 drain2 vout sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xln1 out1 out2 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xln2 out2 out1 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrs1 drain1 strobe_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrs2 drain2 strobe_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrs3 out1 strobe_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrs4 out2 strobe_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output latch
Xob1n clear_n out1 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xob1p clear_n out1 vout vout sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ high threshold ignores the common-mode rise
Xob2n set_n out2 gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xob2p set_n out2 vout vout sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsr1n above set_n sr1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsr1m sr1 above_n gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsr1p above set_n vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsr1q above above_n vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsr2n above_n clear_n sr2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsr2m sr2 above gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsr2p above_n clear_n vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsr2q above_n above vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpup gnd above_n gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load sets above high at power-up

.ends regulation
