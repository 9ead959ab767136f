.subckt sample_switch vin top sample vdd vss

* PHASE DRIVERS
xh1p hold sample vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=22 l=0.5 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ a fast lift sets the sampler SNDR, but 30 um pulls hold 0.29 V below vss at ss_cold
xh1n hold sample vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, its gate-drain charge pulls hold below vss at the hold edge

* BOTTOM PLATE GROUND
* The bottom plate is grounded only after the gate has fallen at the hold edge, because
* grounding it earlier would short vin through xmin at the sampling instant. At the start of
* tracking it stays grounded while the boost capacitor charges the gate, and is then released
* slowly so that pgate can follow it.
xl1p sample_late hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak, sets the release after sample rises
xl1n sample_late hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, sets the grounding after the hold edge
xcl sample_late vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1 m=1 $ 34 fF, with the two above
xl2p ground sample_late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the plates fall slowly enough for xmpb
xl2n ground sample_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, so the body is released gradually
xmbh bottom ground vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ holds the bottom plate while the gate charges, as wide as xmin

* BOOTSTRAP
* The capacitor is charged to vdd in hold and placed between vin and the switch gate while
* tracking. Every device of the cell but xmn is a 5 V device, rated for 5.0 V on its gate
* oxide. At a 1.98 V supply every node here swings over the whole supply, and coupling at the
* edges takes hold, sample_late, pgate and the gate up to 0.2 V beyond it, which no 1.8 V device
* can take within 1.98 V. xmn stays a 1.8 V device, because its gate-source voltage is the
* capacitor voltage less the charge shared with the gate node. The n-well of the PMOS sits on
* the boosted plate, the highest node of the cell.
xcb boost bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1 $ 1.8 pF, about ten times the gate node
xmt boost gate vdd boost sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ recharges the capacitor in hold
xmg gate pgate boost boost sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ slow close, since 6 um lifted the array's bottom plates 306 mV above vref at ss with 1.98 V and -40 C
xmin bottom gate vin vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ ties the body to vin while tracking
xcc bottom vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1 m=1 $ 133 fF, slows the release of the body

* HOLD EDGE
* The rising hold edge lifts pgate through xck, which turns xmg off before xmd pulls the gate
* to vss, and xmpb then finishes pgate on the boosted plate. xmd sees up to vin plus the
* capacitor voltage, 3.2 V.
xck pgate hold sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1 $ 102 fF, about twice the rest of pgate
cckplate hold vss 2f $ met3 plate of xck, 53 um2 at 12.37 aF/um2 and 29 um at 40.99 aF/um
xmd gate hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ sets the turn-off
xmpb pgate gate boost boost sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ holds pgate on the boosted plate and drags it down with the plates

* TRACK EDGE
* The falling hold edge pulls pgate down through xck, and xmps finishes it on the bottom plate.
xmps pgate sample bottom vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes vin plus vdd in hold without a cascode
xmpk pgate gate bottom vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps pgate on the bottom plate while tracking, stronger holds it against the lift

* SWITCH
* The p-well of xmn is the bottom plate, so the body follows vin while tracking and sits at
* vss in hold. xmin charges the well slower than the top plate settles after a full-scale
* step, so no junction of xmn forward-biases.
xmn top gate vin bottom sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=33.48 ps=43.48 $ 29 ohm at ss_cold, wider adds top-plate parasitic and gate load

* WELL AND PLATE PARASITICS
* The isolated p-well is about 16 by 16 um around xmn, its deep n-well 22 by 22 um, and the 5 V
* n-well on the boosted plate 10 by 12 um around xmt, xmg and xmpb. These junctions are
* zero-bias capacitors from the kit's diode parameters, not the kit's diodes. Those carry a
* 0.9 nohm series resistance, and ngspice then gives them a transient capacitance 20 to 70
* times their small-signal value.
cpwell bottom vdd {256e-12*sw_pw_dnw_cj + 64*3.743e-16*sw_func_pw_dnw_cj} $ p-well to deep n-well
cdnwell vdd vss {484e-12*sw_dnw_sub_cj + 88*8.1664e-16*sw_func_dnw_sub_cj} $ deep n-well to substrate
cbwell boost vss {120e-12*sw_nw_pw_cj + 44*5.822e-16*sw_func_nw_pw_cj} $ n-well on the boosted plate to substrate
cbplate bottom vss 16f $ met3 plate of xcb, 900 um2 at 12.37 aF/um2 and 120 um at 40.99 aF/um

* WIRE LOADS
cw_vin vin vss 4f $ 40 um of met2 from the pad side
cw_top top vss 2f $ 15 um of met3 to the array
cw_sample sample vss 3f $ 30 um of met1 from the logic
.ends sample_switch
