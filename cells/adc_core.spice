.subckt adc_core vinp vinn vref vdd vss clk sample en
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 q

* SAMPLING SWITCHES
xswitchp vinp topp sample vdd vss sample_switch
xswitchn vinn topn sample vdd vss sample_switch

* CAPACITOR ARRAYS
xdacp topp vinp sample dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 vref vdd vss cdac
xdacn topn vinn sample dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vref vdd vss cdac

* COMPARATOR
xcomparator topp topn clk en q qb vdd vss comparator
cw_q q vss 3f $ 30 um of met2 from the SR latch to the logic

* REFERENCE DECOUPLING
* 2 x 10 pF holds vref within a few mV while an MSB step takes its charge, and the 10 ohm
* source recharges it in a few hundred ps
xdecouple1 vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 $ about 10 pF
xdecouple2 vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 $ about 10 pF
.ends adc_core
