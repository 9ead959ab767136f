.subckt cmp_core inp inn clk1b clk2b tailgate bias outp outn vdd vss

* TAIL
xbleed tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 3 uA keeps tail and the latch sources near their integration levels in reset, and holds the pregain at ff_hot against the latch NMOS load
xtail tail tailgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ twice xbiasp1 in clk2_delay, lvt for headroom at ss_cold and vcm 0.6 V

* INPUT PAIR
* The pair is cross-wired, so the inn device feeds the outp side and outp wins when inp is higher.
* The pair is drawn at l=0.5, where the lvt threshold is clearly higher than at 0.35, and the
* latch PMOS stay at 0.35. That keeps the pair saturated longer at low common mode, where a pair in
* triode passes the latch PMOS threshold mismatch straight into its current split.
xinp sn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ lvt for headroom at vcm 0.6 V, l for threshold above the latch PMOS, gate area near 6 um2 for the top-plate parasitic
xinn sp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ matches xinp

* LATCH
* Wide latch PMOS keep sp and sn low, which keeps the pair saturated longer at low common mode,
* and their area sets most of the common-mode-dependent offset.
xlatchpp outp outn sp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ width for headroom and offset shift
xlatchpn outn outp sn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ matches xlatchpp
xlatchnp outp outn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ short for fast regeneration with slow devices hot, at the area of 4/0.3 for matching
xlatchnn outn outp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches xlatchnp

* RESET
xresetp outp clk1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears 150 fF well within the reset phase
xresetn outn clk1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xresetp

* REGENERATION TAILS
xboostp sp clk2b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.90 pd=18.32 ps=22.90 $ pulls sp to vdd within 50 ps of clk2b
xboostn sn clk2b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.90 pd=18.32 ps=22.90 $ matches xboostp

.ends cmp_core
