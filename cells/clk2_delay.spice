.subckt clk2_delay clk en clk1b clk2b tailgate bias vdd vss

* CLOCK GATE
xgatepc clk1b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores clk1b within 150 ps
xgatepe clk1b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xgatepc
xgatenc clk1b clk stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ series pair sets the clk1 edge into the chain
xgatene stack en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xgatenc

* TAIL BIAS
* The tail current is a copy of Vgs(xbiasm1)/R. The lvt threshold falls with temperature while
* the poly resistor rises, and the sign-off corners pair slow devices with high resistance.
xbiasres x vss vss sky130_fd_pr__res_high_po w=1 l=55 $ 18 kohm sets 24 uA in xbiasp1
xbiasm1 y x vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ weak inversion, so x falls with temperature faster than the resistor rises
xbiasm2 bias y x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide follower, keeps 0.25 V across it at ss_cold
xbiasp1 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ half the tail at the tail's finger width and length
xbiasp2 y bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of xbiasp1 into xbiasm1
xbiascap bias vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, recovers in about 6 ns through xbiasp1

* The tail gate dumps C(vdd - bias) into bias at each clk1 edge. The falling clk1b takes most of
* it back through xbiasnull. Left alone, the rising clk1b would return that charge in reset, with
* the tail gate off, and the recovery from it left bias 13 to 19 mV above its idle level from the
* second decision on. xbiasreturn takes it out again while the tail gate still sits on bias, after
* the window, so every decision starts from the idle level.
xbiasnull bias clk1b sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF against the tail gate and the xtaildown gate
xbiasreturn bias clk2 sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 $ 37 fF brackets the drawn spread of the three corners about zero
xreturnp clk2 clk2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rises with clk2b's fall, after the window
xreturnn clk2 clk2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls after the tail gate lets go of bias

* START-UP
* While x is low, startup lifts y, which turns xbiasm2 on, and pulls weakly on bias. Pulling bias
* hard instead can hold it at x with xbiasm2 and xbiasm1 off, a second stable state.
* The start-up lets go on the reference current, not on x alone, because x sits too low at ff with
* high resistors for xstartn to win. xsensep copies the reference into sense against the long
* xsensen, so sense rises only once the reference runs, and xstartkill then holds startup at 0 V.
xstartp startup x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong enough to start within 100 ns at ss_cold
xstartn startup x vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ a third of xbiasm1, so startup falls before x reaches its final value at every corner
xstarty bias startup y vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt lifts y high enough to start at ss_cold
xstartbias bias startup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than xbiasp1, so bias cannot fall below x
xsensep sense bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of xbiasp1, so it outweighs xsensen at every corner once the reference runs
xsensen sense vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 12 um long, so it gives way to xsensep and still holds sense low with no reference current
xstartkill startup sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt turns on at a low sense and is far stronger than xstartp

* TAIL GATE DRIVER
* An inverter of clk1 whose low side is bias. The NMOS sits in a deep n-well with its p-well on
* bias, which removes its body effect, and passes bias at ss_cold. The PMOS passes it at ff_hot,
* where bias sits within 0.5 V of vdd.
xclk1p clk1 clk1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives the tail gate pull-down and the chain
xclk1n clk1 clk1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall of clk1 in reset
xtailup tailgate clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the tail off within 100 ps
xtaildown tailgate clk1 bias bias sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt in deep n-well for drive with its source at bias
xtailpass tailgate clk1b bias vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ regular threshold, so it stays off in reset at ff_hot

* DELAY CHAIN
* Only the falling clk1b edge is delayed. A 3.4/12 copy of the tail, on the tail gate itself, charges
* delay1 once xdelay1n lets go, so t_int follows C/I from the moment the tail turns on and the
* outputs rise by about the same amount at every corner. No switch sits in series with it,
* because one there either degenerates it or shares charge with delay1.
xreleasep release clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the tail gate pull-up
xreleasen release clk1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases delay1 with the tail gate
xdelay1c delay1 tailgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 3.4/12 of the tail on its own gate charges delay1 and sets the window
xdelay1n delay1 release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds delay1 low in reset
xdelay2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise of delay2 in reset
xdelay2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips on the delay1 ramp near vdd/2
xdelay3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise of delay3
xdelay3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall of delay3 in reset
xdelay4p clk2b delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ releases both tails fast in reset
xdelay4n clk2b delay3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives both 16 um tail gates
.ends clk2_delay
