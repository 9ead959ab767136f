.subckt sample_switch vin top sample vdd vss

* GATE DRIVERS
* The n path has two stages more than the p path, so the PMOS opens about 100 ps before the
* NMOS and the NMOS alone sets the sampling instant. Its channel charge is linear in vin while
* its body follows vin, whereas the PMOS turns off below 0.4 V and would inject a kinked charge.
xdn1p ngate_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=6.32 ps=8.32 $ fanout 3 into the next stage
xdn1n ngate_b sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the p width
xdn2p ngate_c ngate_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=6.32 ps=8.32 $ delay stage, same size
xdn2n ngate_c ngate_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay stage, same size
xdn3p ngate_d ngate_c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=6.32 ps=8.32 $ delay stage, same size
xdn3n ngate_d ngate_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay stage, same size
xdn4p ngate ngate_d vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=14.32 ps=20.32 $ switch NMOS gate, about 100 fF
xdn4n ngate ngate_d vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=13.16 $ falling edge sets the sampling instant

xdp1p pgate_a sample vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=6.32 ps=8.32 $ fanout 3 into the next stage
xdp1n pgate_a sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the p width
xdp2p pgate_b pgate_a vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=14.32 ps=20.32 $ fanout 3 into the next stage
xdp2n pgate_b pgate_a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=13.16 $ half of the p width
xdp3p pgate pgate_b vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=12 ad=10.44 as=10.44 pd=42.96 ps=48.96 $ switch PMOS gate, about 90 fF, fast rise
xdp3n pgate pgate_b vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=21.48 ps=27.48 $ half of the p width

* SWITCH
xmn top ngate vin nbody sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=66.96 ps=76.96 $ sized at ss_cold and cap high for the sampler SNDR; wider loses SNDR at ss_cold
xmp top pgate vin nwell sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32 $ lvt, covers vin above 0.9 V where the NMOS is weak; wider adds kinked charge

* BODY TIMING
* The bodies move to vin only after this chain has delayed the rising edge by a few ns,
* by which time the top plate has followed a full-scale step and no junction can forward-bias.
xbd1p bdel1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xbd1n bdel1 sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xbd2p bdel2 bdel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xbd2n bdel2 bdel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xbd3p bdel3 bdel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xbd3n bdel3 bdel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xbd4p bdel4 bdel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xbd4n bdel4 bdel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xbd5p bdel_b bdel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xbd5n bdel_b bdel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xcd1 bdel1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1 $ 35 fF stage load
xcd2 bdel2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1 $ 35 fF stage load
xcd3 bdel3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1 $ 35 fF stage load
xcd4 bdel4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1 $ 35 fF stage load

* Body follow is the NOR of the inverted NMOS gate and the inverted delayed sample. It falls
* just after the NMOS, the later of the two gates, opens.
xbo1p ngate_off ngate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two NOR gates
xbo1n ngate_off ngate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the p width
xbn1 bnor_mid ngate_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of the NOR
xbn2 follow bdel_b bnor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair of the NOR
xbn3 follow ngate_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall at the start of the hold
xbn4 follow bdel_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum useful width
xbi1p follow_b follow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four body switch gates
xbi1n follow_b follow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the p width

* BODY SWITCHES
xnbt nbody follow vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p-well follows vin within 1 ns
xpbt nbody follow_b vin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts where the NMOS cannot, near 1.2 V
xnbh nbody follow_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p-well to vss in hold
xnwt nwell follow vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ n-well follows vin within 1 ns
xpwt nwell follow_b vin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts where the NMOS cannot, near 1.2 V
xpwh nwell follow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ n-well to vdd in hold

* WELL JUNCTIONS
* The isolated p-well is about 16 by 16 um around xmn, its deep n-well 22 by 22 um, and the
* n-well of xmp 10 by 12 um. These junctions are zero-bias capacitors from the kit's diode
* parameters, not the kit's diodes. Those carry a 0.9 nohm series resistance, and ngspice
* then gives them a transient capacitance 20 to 70 times their small-signal value.
cpwell nbody vdd {256e-12*sw_pw_dnw_cj + 64*3.743e-16*sw_func_pw_dnw_cj} $ p-well to deep n-well
cdnwell vdd vss {484e-12*sw_dnw_sub_cj + 88*8.1664e-16*sw_func_dnw_sub_cj} $ deep n-well to substrate
cnwell nwell vss {120e-12*sw_nw_pw_cj + 44*5.822e-16*sw_func_nw_pw_cj} $ n-well to substrate

* WIRE LOADS
cw_vin vin vss 4f $ 40 um of met2 from the pad side
cw_top top vss 2f $ 15 um of met3 to the array
cw_sample sample vss 3f $ 30 um of met1 from the logic
.ends sample_switch
