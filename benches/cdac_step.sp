* becsar cdac step: settling of the MSB group within the 8.3 ns window

* The logic sets one bit at each falling clk edge, 16.67 ns apart, and the comparator looks at
* the array 8.33 ns later. The input is held at 1.2 V, so the top plate falls from 1.2 V and
* every step is as large as it can be.
.param edge=100p
.param tclk={1/60e6}
.param track=25n
.param bit8={track+tclk}

* SUPPLIES
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rref vref_source vref 10
xdecouple1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1
xdecouple2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1

* SAMPLE AND INPUT
vsample sample_source 0 pwl(0 {vdd} {track} {vdd} {track+edge} 0)
rsample sample_source sample 100
vin in_source 0 1.2
rin in_source vin 50

* DAC BITS
vd8 d8_source 0 pwl(0 0 {bit8} 0 {bit8+edge} {vdd})
vd7 d7_source 0 pwl(0 0 {bit8+tclk} 0 {bit8+tclk+edge} {vdd})
vd6 d6_source 0 pwl(0 0 {bit8+2*tclk} 0 {bit8+2*tclk+edge} {vdd})
vd5 d5_source 0 pwl(0 0 {bit8+3*tclk} 0 {bit8+3*tclk+edge} {vdd})
vd4 d4_source 0 pwl(0 0 {bit8+4*tclk} 0 {bit8+4*tclk+edge} {vdd})
rd8 d8_source d8 200
rd7 d7_source d7 200
rd6 d6_source d6 200
rd5 d5_source d5 200
rd4 d4_source d4 200
vlow low_source 0 0
rlow low_source low 200

* ARRAY UNDER TEST
xswitch vin top sample vdd 0 sample_switch
xdac top vin sample d8 d7 d6 d5 d4 low low low low vref vdd 0 cdac
* comparator input
ccomparator top 0 20f

* CAPACITANCE CHECK
* A second array in hold, its top plate driven by an ac source, its bottom plates at vref.
vcap_top cap_top 0 dc 0.6 ac 1
vcap_in cap_in 0 0.6
xdaccap cap_top cap_in low low low low low low low low low low vref vdd 0 cdac

.control
set num_threads=1

* TOTAL CAPACITANCE
ac lin 1 1meg 1meg
let top_capacitance = abs(imag(i(vcap_top)))/(2*pi*1e6)
let total_pf = 1e12*top_capacitance
echo "total_pf = $&total_pf"

* STEPS
save v(top)
tran 20p 125n 0 20p

* SETTLING
* Each step is judged against the top plate 16.5 ns after it, just before the next bit is set.
let lsb = 2.4/1024
let tclk = 1/60e6
let bit8 = 25n + tclk
let settle_worst = 0
let bit = 8
while bit > 3
  let step = bit8 + (8 - bit)*tclk
  let final_time = step + 16.5n
  meas tran final find v(top) at=$&final_time
  let outside = (abs(v(top) - final) gt 0.5*lsb)*(time ge step)*(time le final_time)
  let settle = (vecmax(outside*time) - step)*1e9
  if settle < 0
    let settle = 0
  end
  set label = "$&bit"
  echo "settle_d{$label}_ns = $&settle"
  if settle > settle_worst
    let settle_worst = settle
  end
  let bit = bit - 1
end
echo "settle_worst_ns = $&settle_worst"
.endc
.end
