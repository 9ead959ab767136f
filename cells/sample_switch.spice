.subckt sample_switch vin top sample vdd vss

* PHASE DRIVERS
xh1p hold sample vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=13.16 $ lifts pgate through xck within 100 ps
xh1n hold sample vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of the p width

* BOTTOM PLATE GROUND
* The bottom plate is grounded only after the gate has fallen onto it at the hold edge, because
* grounding it earlier would short vin through xmin at the sampling instant. At the start of
* tracking it stays grounded while the boost capacitor charges the gate, and is then released
* slowly so that pgate can follow it.
xl1p sample_late hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long channel, sets the release after sample rises
xl1n sample_late hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel, sets the grounding after the hold edge
xcl sample_late vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1 m=1 $ 34 fF, with the two above
xl2p ground sample_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, so the plates fall slowly enough for xmpb
xl2n ground sample_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel, so the body is released gradually
xmbh bottom ground vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16 $ holds the bottom plate while the gate charges

* BOOTSTRAP
* The capacitor is charged to vdd in hold and placed between vin and the switch gate while
* tracking. pgate sits on the bottom plate while tracking and on the boosted plate in hold, so
* no device of the bootstrap sees more than the capacitor voltage. The n-well of the PMOS sits
* on the boosted plate, the highest node of the cell.
xcb boost bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1 $ 1.8 pF, about ten times the gate node
xmt boost gate vdd boost sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges the capacitor within 10 ns
xmg gate pgate boost boost sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, wider loads pgate and weakens the hold edge
xmin bottom gate vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ p-well time constant near 0.5 ns, several times the top plate's
xcc bottom vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1 m=1 $ 133 fF, takes the last gate charge at the hold edge and slows the release

* HOLD EDGE
* The rising hold edge lifts pgate through xck close to the boosted plate, which turns xmg off
* before the gate moves. xmd then discharges the gate onto the bottom plate and xmpb finishes
* pgate. No device ties the gate to vss, so none sees vin plus the capacitor voltage.
xck pgate hold sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1 $ 102 fF, twice the rest of pgate; 5 by 5 fails at cap low and 1.62 V
cckplate hold vss 2f $ met3 plate of xck, 53 um2 at 12.37 aF/um2 and 29 um at 40.99 aF/um
xmpu vdd hold pgate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps the lift when vin is low, off once pgate passes vdd
xmd gate pgate bottom bottom sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ in the p-well of xmn, wider lifts the body further above the held top plate
xmpb pgate gate boost boost sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16 $ holds pgate on the boosted plate and drags it down with the plates

* TRACK EDGE
* The falling hold edge pulls pgate down through xck, and xmps finishes it on the bottom plate.
xmps pgate_low sample bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, its drain loads pgate while the hold edge lifts it
xmpc pgate vdd pgate_low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, keeps xmps within vdd while pgate is boosted
xmpk pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps pgate on the bottom plate while tracking, stronger holds it against the lift

* SWITCH
* The p-well of xmn is the bottom plate, so the body follows vin while tracking and sits at
* vss in hold. xmin charges the well slower than the top plate settles after a full-scale
* step, so no junction of xmn forward-biases.
xmn top gate vin bottom sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=33.48 ps=43.48 $ 27 ohm at ss_cold, wider adds top-plate parasitic and gate load

* WELL AND PLATE PARASITICS
* The isolated p-well is about 16 by 16 um around xmn and xmd, its deep n-well 22 by 22 um, and
* the n-well on the boosted plate 8 by 10 um. These junctions are zero-bias capacitors from the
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
