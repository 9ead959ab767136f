.subckt cdac top vin sample d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd vss

* WEIGHTS
* Each weight is one MIM line with m, mult and mf all equal to its units. m sets the
* capacitance. The kit's combined library, which signoff simulates, reads mult as the
* area factor of its mismatch draw, and the older ngspice library reads mf, so under
* either the weight draws the mismatch of its whole area, as N independent units do.
* weight 256
xb8an d8_b d8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, loads d at about 1 fF
xb8ap d8_b d8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xb8bn gate8 d8_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the bottom-plate inverter within 100 ps
xb8bp gate8 d8_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width
xo8n bottom8 gate8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16 $ scaled with the weight, 0.5 LSB in the 8.3 ns window at ss_cold
xo8p bottom8 gate8 vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ lvt with 1.2 V of gate drive, scaled with the weight
xc8 top bottom8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=256 mult=256 mf=256 $ 256 units of 1 by 1 um
cb8 bottom8 vss 25.6f $ bottom plate to substrate
cw_d8 d8 vss 2f $ 20 um of met1 from the logic

* weight 128
xb7an d7_b d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, loads d at about 1 fF
xb7ap d7_b d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xb7bn gate7 d7_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the bottom-plate inverter within 100 ps
xb7bp gate7 d7_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width
xo7n bottom7 gate7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=3.16 ps=5.16 $ scaled with the weight, 0.5 LSB in the 8.3 ns window at ss_cold
xo7p bottom7 gate7 vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16 $ lvt with 1.2 V of gate drive, scaled with the weight
xc7 top bottom7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128 mult=128 mf=128 $ 128 units of 1 by 1 um
cb7 bottom7 vss 12.8f $ bottom plate to substrate
cw_d7 d7 vss 2f $ 20 um of met1 from the logic

* weight 64
xb6an d6_b d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, loads d at about 1 fF
xb6ap d6_b d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xb6bn gate6 d6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the bottom-plate inverter within 100 ps
xb6bp gate6 d6_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xo6n bottom6 gate6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the weight, 0.5 LSB in the 8.3 ns window at ss_cold
xo6p bottom6 gate6 vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.58 as=0.58 pd=3.16 ps=5.16 $ lvt with 1.2 V of gate drive, scaled with the weight
xc6 top bottom6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64 mult=64 mf=64 $ 64 units of 1 by 1 um
cb6 bottom6 vss 6.4f $ bottom plate to substrate
cw_d6 d6 vss 2f $ 20 um of met1 from the logic

* weight 32
xb5an d5_b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, loads d at about 1 fF
xb5ap d5_b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xb5bn gate5 d5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the bottom-plate inverter within 100 ps
xb5bp gate5 d5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xo5n bottom5 gate5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with the weight, 0.5 LSB in the 8.3 ns window at ss_cold
xo5p bottom5 gate5 vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt with 1.2 V of gate drive, scaled with the weight
xc5 top bottom5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32 mf=32 $ 32 units of 1 by 1 um
cb5 bottom5 vss 3.2f $ bottom plate to substrate
cw_d5 d5 vss 2f $ 20 um of met1 from the logic

* weight 16
xb4an d4_b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, loads d at about 1 fF
xb4ap d4_b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xb4bn gate4 d4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the bottom-plate inverter within 100 ps
xb4bp gate4 d4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xo4n bottom4 gate4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ scaled with the weight, 0.5 LSB in the 8.3 ns window at ss_cold
xo4p bottom4 gate4 vref_group vref sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt with 1.2 V of gate drive, scaled with the weight
xc4 top bottom4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16 mf=16 $ 16 units of 1 by 1 um
cb4 bottom4 vss 1.6f $ bottom plate to substrate
cw_d4 d4 vss 2f $ 20 um of met1 from the logic

* weight 8
xb3an d3_b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, loads d at about 1 fF
xb3ap d3_b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xb3bn gate3 d3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the bottom-plate inverter within 100 ps
xb3bp gate3 d3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xo3n bottom3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ scaled with the weight, 0.5 LSB in the 8.3 ns window at ss_cold
xo3p bottom3 gate3 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt with 1.2 V of gate drive, scaled with the weight
xc3 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8 mf=8 $ 8 units of 1 by 1 um
cb3 bottom3 vss 0.8f $ bottom plate to substrate
cw_d3 d3 vss 2f $ 20 um of met1 from the logic

* weight 4
xb2an d2_b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, loads d at about 1 fF
xb2ap d2_b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xb2bn gate2 d2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the bottom-plate inverter within 100 ps
xb2bp gate2 d2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xo2n bottom2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ scaled with the weight, 0.5 LSB in the 8.3 ns window at ss_cold
xo2p bottom2 gate2 vref_group vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt with 1.2 V of gate drive, scaled with the weight
xc2 top bottom2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4 mf=4 $ 4 units of 1 by 1 um
cb2 bottom2 vss 0.4f $ bottom plate to substrate
cw_d2 d2 vss 2f $ 20 um of met1 from the logic

* weight 2
xb1an d1_b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, loads d at about 1 fF
xb1ap d1_b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xb1bn gate1 d1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the bottom-plate inverter within 100 ps
xb1bp gate1 d1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xo1n bottom1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ scaled with the weight, 0.5 LSB in the 8.3 ns window at ss_cold
xo1p bottom1 gate1 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt with 1.2 V of gate drive, scaled with the weight
xc1 top bottom1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2 mf=2 $ 2 units of 1 by 1 um
cb1 bottom1 vss 0.2f $ bottom plate to substrate
cw_d1 d1 vss 2f $ 20 um of met1 from the logic

* weight 1
xb0an d0_b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, loads d at about 1 fF
xb0ap d0_b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xb0bn gate0 d0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the bottom-plate inverter within 100 ps
xb0bp gate0 d0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xo0n bottom0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ scaled with the weight, 0.5 LSB in the 8.3 ns window at ss_cold
xo0p bottom0 gate0 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt with 1.2 V of gate drive, scaled with the weight
xc0 top bottom0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1 mf=1 $ 1 unit of 1 by 1 um
cb0 bottom0 vss 0.1f $ bottom plate to substrate
cw_d0 d0 vss 2f $ 20 um of met1 from the logic

* TRACKING HOLD
* While tracking, the top plate follows a full-scale input step at about 1.5 V/ns and drags the
* bottom plates that sit at vref with it. A second lvt PMOS on each of those weights holds them
* to vref from the rise of sample, so no driver drain rises 300 mV above its vref well while
* the input is tracked. The group weights 16 and 2 track vin instead and have none.
xs1p sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 100 fF of helper gates within 0.3 ns
xs1n sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the p width
xk8 bottom8 sample_b vref vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=18.32 ps=19.48 $ twice the driver, which holds the step to 0.24 V at ss_cold
xk7 bottom7 sample_b vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ twice the driver
xk6 bottom6 sample_b vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16 $ twice the driver
xk5 bottom5 sample_b vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the driver
xk3 bottom3 sample_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the driver
cw_sample_b sample_b vss 4f $ 40 um of met1 along the drivers

* DUMMY UNIT
xcdummy top vref sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1 mf=1 $ one unit, so each side totals 512

* ATTENUATION UNITS
* Weights 16 and 2 (18 units, 3.5 %) track vin instead of vref, so the sampled input sees
* the same attenuation as the DAC steps. With Cg on vin, the held top voltage is
* (vin (Ctot - Cg + Cp) + vref Cg) / (Ctot + Cp), while a full DAC swing moves it by
* vref Ctot / (Ctot + Cp), so full scale is 2 vref Ctot / (Ctot - Cg + Cp). The switch's
* charge injection also falls by about 1.6 % of vin across the range, which widens full scale
* by the same share, so Cg sits about 1.8 % of Ctot below the largest Cp/Ctot (5.3 % at
* ff_hot) and full scale stays at or above 2.4 Vpp at every corner.
xt1n track_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, the vin switches open after the top switch
xt1p track_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long channel, same delay
xt2n track track_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, same delay
xt2p track track_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long channel, same delay
xt3n late_b track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, vref returns after the vin switches open
xt3p late_b track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long channel, same delay
xt4n late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, same delay
xt4p late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long channel, same delay

* The vref path of the group is off from the rise of sample to the fall of late, so vref
* and vin never meet through the group.
xr1p release_mid sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair of the NOR
xr2p release late release_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair of the NOR
xr1n release sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr2n release late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xr3n block release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives one gate
xr3p block release vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
xgroup vref_group block vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider than the three driver PMOS together, so the series pair settles well inside 8.3 ns

xv4n bottom4 track vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ width in proportion to the weight, time constant near that of the top plate
xv4p bottom4 track_b vin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, conducts near 0.8 V at ss_cold
xv2n bottom2 track vin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xv2p bottom2 track_b vin vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of weight 16

* PARASITICS
* The MIM model has no parasitic to substrate, so it is added here from the Magic tech file
* of sky130A. The bottom plates (cb above) take 0.1 fF a unit, for a merged met3 plate of
* about 4 um2 a unit at 12.37 aF/um2 plus 1 um of edge at 40.99 aF/um. The top plate runs
* in met4 straps above the bottom plates, which shield it from the substrate, so only the
* strap ends at the array edge count, about 200 um at 36.68 aF/um.
ctop_edge top vss 7f $ strap ends at the array edge
cw_top top vss 5f $ 60 um of 1 um met4 to the switch and comparator, 8.42 aF/um2 and 36.68 aF/um
cw_vin vin vss 3f $ 30 um of met2 to the group switches
cw_sample sample vss 2f $ 20 um of met1 from the logic
.ends cdac
