* SUPPLY
vvdd vdd 0 {vdd}

* INPUT NETWORK
* Each input reaches a node with the array's capacitance through 50 ohm and a switch, as in
* the converter. The switch opens 0.5 ns before each clk1 edge and closes 0.5 ns after the
* capture edge, so kickback lands on a floating node during the decision and the input
* settles again in reset. It is on at the operating point, which .noise needs.
* The switch's charge drops the held node by 13 to 43 mV, so both sources carry a common
* trim that the deck sets from a first transient until the held common mode is the row's.
.param trim=0
vtrimp inp_trim inp_drive {trim}
vtrimn inn_trim inn_drive {trim}
rinp inp_trim inp_switch 50
rinn inn_trim inn_switch 50
xswitchp inp_switch track inp 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=25.16 ps=30.19
xswitchn inn_switch track inn 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=25.16 ps=30.19
xarrayp inp 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 $ one MIM as large as a side of the array
xarrayn inn 0 sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 $ one MIM as large as a side of the array
vtrack track_source 0 pulse({vdd} 0 {tstart-0.5n} 100p 100p {tclk/2+1n-100p} {tclk})
rtrack track_source track 200

* CLOCK AND ENABLE
vclk clk_source 0 pulse(0 {vdd} {tstart} 100p 100p {tclk/2-100p} {tclk})
rclk clk_source clk 50
* With idle at N (1 or 2), en stays low through the first N cycles and rises after the last of
* their capture edges. The converter idles two cycles before its first decision.
.param idle=0
ven en_source 0 pwl(0 {vdd*(1-min(idle,1))} {tstart+(max(idle,1)-0.5)*tclk} {vdd*(1-min(idle,1))} {tstart+(max(idle,1)-0.5)*tclk+100p} {vdd})
ren en_source en 1k
