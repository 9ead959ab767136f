sar_logic through d_cosim, seven conversions and a reset
.param vdd=1.8
.param period={1/60e6}
.include $ROOT/benches/logic_cosim.inc

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND RESET
* Rising edges start at 10 ns plus whole periods. The reset pulse falls in cycle 5 of the
* sixth conversion and is released while clk is high, so one falling edge comes before
* edge 67 starts the first cycle 0.
vclk clk 0 pulse(0 {vdd} 10n 100p 100p {period/2-100p} {period})
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd} 1096.3333n {vdd} 1096.4333n 0 1113n 0 1113.1n {vdd})

* DECISIONS
* Codes 2B5, 14A, 001, 3FE, 0F0 and then 155 after the reset, each bit driven from 1 ns
* after the rising edge of its cycle.
vq q 0 pwl(
+ 0.0000n 0 44.3333n 0 44.4333n {vdd} 61.0000n {vdd} 61.1000n 0 77.6667n 0 77.7667n {vdd}
+ 94.3333n {vdd} 94.4333n 0 111.0000n 0 111.1000n {vdd} 144.3333n {vdd} 144.4333n 0
+ 161.0000n 0 161.1000n {vdd} 177.6667n {vdd} 177.7667n 0 194.3333n 0 194.4333n {vdd}
+ 244.3333n {vdd} 244.4333n 0 261.0000n 0 261.1000n {vdd} 277.6667n {vdd} 277.7667n 0
+ 294.3333n 0 294.4333n {vdd} 311.0000n {vdd} 311.1000n 0 344.3333n 0 344.4333n {vdd}
+ 361.0000n {vdd} 361.1000n 0 377.6667n 0 377.7667n {vdd} 394.3333n {vdd} 394.4333n 0
+ 594.3333n 0 594.4333n {vdd} 794.3333n {vdd} 794.4333n 0 877.6667n 0 877.7667n {vdd}
+ 944.3333n {vdd} 944.4333n 0 1044.3333n 0 1044.4333n {vdd} 1061.0000n {vdd} 1061.1000n 0
+ 1077.6667n 0 1077.7667n {vdd} 1161.0000n {vdd} 1161.1000n 0 1177.6667n 0
+ 1177.7667n {vdd} 1194.3333n {vdd} 1194.4333n 0 1211.0000n 0 1211.1000n {vdd}
+ 1227.6667n {vdd} 1227.7667n 0 1244.3333n 0 1244.4333n {vdd} 1261.0000n {vdd}
+ 1261.1000n 0 1277.6667n 0 1277.7667n {vdd} 1294.3333n {vdd} 1294.4333n 0 1311.0000n 0
+ 1311.1000n {vdd}
+ )

xlogic clk rst_n q sample en
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid vdd vss sar_logic_cosim

.control
set num_threads=1
tran 1n 1365n
wrdata logic_cosim.txt v(clk) v(rst_n) v(q) v(sample) v(en)
+ v(dacp8) v(dacp7) v(dacp6) v(dacp5) v(dacp4) v(dacp3) v(dacp2) v(dacp1) v(dacp0)
+ v(dacn8) v(dacn7) v(dacn6) v(dacn5) v(dacn4) v(dacn3) v(dacn2) v(dacn1) v(dacn0)
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(valid)
.endc
.end
