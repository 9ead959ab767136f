.subckt sar_logic_cosim clk rst_n q sample en
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid vdd vss

* INPUT BRIDGES
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(q vss)] [clk_d rst_n_d q_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* LOGIC
* The first node of each list is the MSB of the wrapper's vector. signoff replaces $ROOT with
* the project root. ngspice expands it in .include but not in this string, so a plain run
* needs a copy with the path written out. A library that fails to load is only a warning,
* and every output then stays low.
alogic [q_d rst_n_d clk_d]
+ [sample_d en_d dacp8_d dacp7_d dacp6_d dacp5_d
+ dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d dacn8_d dacn7_d dacn6_d
+ dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ valid_d] logic_core
.model logic_core d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=100p

* OUTPUT BRIDGES
aoutputs [sample_d en_d dacp8_d dacp7_d dacp6_d dacp5_d
+ dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d dacn8_d dacn7_d dacn6_d
+ dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d data9_d data8_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ valid_d]
+ [%vd(sample vss) %vd(en vss) %vd(dacp8 vss) %vd(dacp7 vss)
+ %vd(dacp6 vss) %vd(dacp5 vss) %vd(dacp4 vss) %vd(dacp3 vss) %vd(dacp2 vss)
+ %vd(dacp1 vss) %vd(dacp0 vss) %vd(dacn8 vss) %vd(dacn7 vss) %vd(dacn6 vss)
+ %vd(dacn5 vss) %vd(dacn4 vss) %vd(dacn3 vss) %vd(dacn2 vss) %vd(dacn1 vss)
+ %vd(dacn0 vss) %vd(data9 vss) %vd(data8 vss) %vd(data7 vss) %vd(data6 vss)
+ %vd(data5 vss) %vd(data4 vss) %vd(data3 vss) %vd(data2 vss) %vd(data1 vss)
+ %vd(data0 vss) %vd(valid vss)] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p
.ends sar_logic_cosim
