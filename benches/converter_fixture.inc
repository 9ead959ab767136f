.include $ROOT/cells/comparator.spice
.include $ROOT/cells/adc_core.spice
.include $ROOT/benches/logic_cosim.inc

.param tclk={200n/12}
.param tstart=20n

* SUPPLIES
vvdd vdd 0 {vdd}
vvref vref_source 0 1.2
rref vref_source vref 10

* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vdd} {tstart} 100p 100p {tclk/2-100p} {tclk})
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 {tstart-5n} 0 {tstart-4.9n} {vdd})

* INPUT RESISTANCE
rinp inp_source vinp 50
rinn inn_source vinn 50

* CONVERTER AND LOGIC
xadc vinp vinn vref vdd 0 clk sample en
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 q adc_core
xlogic clk rst_n q sample en
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd 0 sar_logic_cosim
