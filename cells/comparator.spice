.subckt comparator inp inn clk en q qb vdd vss
xclock clk en clk1b clk2b tailgate bias vdd vss clk2_delay
xcore inp inn clk1b clk2b tailgate bias outp outn vdd vss cmp_core
xlatch outp outn q qb vdd vss sr_latch
.ends comparator
