* COMPARATOR
xdut inp inn clk en q qb vdd 0 comparator
cflop q 0 2f $ input of the flip-flop that registers q
cwire_q q 0 3f $ 30 um of met2 from the SR latch to the logic
