.subckt comparator inp inn clk en q qb vdd vss
xclock clk en clk1b clk2b tailgate bias vdd vss clk2_delay
xcore inp inn clk1b clk2b tailgate bias outp outn vdd vss cmp_core
xlatch outp outn q qb vdd vss sr_latch

* ROUTES BETWEEN THE DRAWN BLOCKS
* Each block's extraction holds its own wiring only, so the routes that join them are added here.
cw_clk1b clk1b vss 2f $ 20 um of met1 from clk2_delay to the core
cw_clk2b clk2b vss 2f $ 20 um of met1 from clk2_delay to both regeneration tails
cw_tailgate tailgate vss 2f $ 20 um of met1 from clk2_delay to the tail
cw_bias bias vss 2f $ 20 um of met1 from clk2_delay to the bleed
cw_outp outp vss 1f $ 10 um of met1 from the core to the SR latch
cw_outn outn vss 1f $ 10 um of met1 from the core to the SR latch
.ends comparator
