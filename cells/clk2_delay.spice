.subckt clk2_delay clk en clk1b clk2b vdd vss

* CLOCK GATE
xgatepc clk1b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores clk1b within 150 ps
xgatepe clk1b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xgatepc
xgatenc clk1b clk stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ series pair sets the clk1 edge into the tail gate
xgatene stack en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xgatenc

* DELAY CHAIN
* Odd stages have a weak PMOS and even stages a weak NMOS, so only the falling clk1b edge is
* delayed. The rising edge passes quickly and the regeneration tails let go early in reset.
xdelay1p delay1 clk1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, sets the delay with xdelay2n and xdelay3p
xdelay1n delay1 clk1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall of delay1
xdelay2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise of delay2
xdelay2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, part of the delay
xdelay3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, part of the delay
xdelay3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall of delay3
xdelay4p clk2b delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ releases both tails fast in reset
xdelay4n clk2b delay3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives both 16 um tail gates

* WIRE LOADS
cw_clk clk vss 2f $ 20 um of met1 from the clock pin
cw_en en vss 2f $ 20 um of met1 from the logic
cw_clk1b clk1b vss 2f $ 20 um of met1 to the core
cw_clk2b clk2b vss 2f $ 20 um of met1 to the core
.ends clk2_delay
