.subckt sample_switch vin top sample vdd vss

* PHASE DRIVERS
xh1p hold sample vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=13.16 $ rising hold starts the gate discharge
xh1n hold sample vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of the p width

* The bottom plate of the boost capacitor is grounded from the falling edge of sample until
* about 1 ns after the rising edge, once the gate has risen. Releasing it earlier lets the
* gate charge pull both plates below ground.
xl1p sample_late hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xl1n sample_late hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xcl sample_late vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1 $ 35 fF, about 1 ns at ff_hot
xl2p ground sample vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16 $ rises with hold at the falling edge
xl3p ground sample_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xl2n ground sample ground_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair of the NAND
xl3n ground_mid sample_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair of the NAND

* BOOTSTRAP
* The capacitor is charged to vdd in hold and placed between vin and the switch gate while
* tracking. The n-well of xmt and xmg sits on the boosted plate, the highest node of the cell.
xcb boost bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1 $ about ten times the gate node, so the boosted plate stays within 0.15 V of vdd
xmt boost gate vdd boost sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges the capacitor within 10 ns
xmg gate pgate boost boost sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, small because its drain charge disturbs the sampling edge
xmpk pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper of pgate while tracking
xmin bottom gate vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ p-well time constant near 0.5 ns, several times the top plate's
xmbh bottom ground vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16 $ grounds the bottom plate in hold

* xmpr and xmps take sample itself, one gate ahead of the gate discharge.
xmpr pgate sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns xmg off in hold
xmps pgate sample bottom vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16 $ starts the boost within 100 ps

* Gate discharge through a cascode held at vdd, so neither device sees vin + vdd.
xmgk gate vdd gate_mid vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=21.48 ps=27.48 $ three times xmgh, so gate_mid stays up while the gate falls
xmgh gate_mid hold vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=13.16 $ switch off within 200 ps at ss_cold

* SWITCH
* The p-well of xmn is the bottom plate, so the body follows vin while tracking and sits at
* vss in hold. xmin charges the well slower than the top plate settles after a full-scale
* step, so no junction of xmn forward-biases.
xmn top gate vin bottom sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=33.48 ps=43.48 $ 27 ohm at ss_cold, wider adds top-plate parasitic and gate load

* WELL AND PLATE PARASITICS
* The isolated p-well is about 16 by 16 um around xmn, its deep n-well 22 by 22 um, and the
* n-well on the boosted plate 8 by 10 um. These junctions are zero-bias capacitors from the
* kit's diode parameters, not the kit's diodes. Those carry a 0.9 nohm series resistance, and
* ngspice then gives them a transient capacitance 20 to 70 times their small-signal value.
cpwell bottom vdd {256e-12*sw_pw_dnw_cj + 64*3.743e-16*sw_func_pw_dnw_cj} $ p-well to deep n-well
cdnwell vdd vss {484e-12*sw_dnw_sub_cj + 88*8.1664e-16*sw_func_dnw_sub_cj} $ deep n-well to substrate
cbwell boost vss {80e-12*sw_nw_pw_cj + 36*5.822e-16*sw_func_nw_pw_cj} $ n-well on the boosted plate to substrate
cbplate bottom vss 16f $ met3 plate of xcb, 900 um2 at 12.37 aF/um2 and 120 um at 40.99 aF/um

* WIRE LOADS
cw_vin vin vss 4f $ 40 um of met2 from the pad side
cw_top top vss 2f $ 15 um of met3 to the array
cw_sample sample vss 3f $ 30 um of met1 from the logic
.ends sample_switch
