* becsar dc_codes: adc_core with the conversion logic at the eight DC levels
.include $ROOT/benches/converter_fixture.inc

.param vcm=0.6

* INPUTS
* One level per conversion, changed 100 ns before its track phase starts: the eight levels,
* then +1.15 V and -1.15 V to check that codes near full scale do not clip. The eleventh
* conversion only reads out the tenth code.
vinp inp_source 0 pwl(0 {vcm-0.525}
+ 120n {vcm-0.525} 121n {vcm-0.375} 320n {vcm-0.375} 321n {vcm-0.225}
+ 520n {vcm-0.225} 521n {vcm-0.075} 720n {vcm-0.075} 721n {vcm+0.075}
+ 920n {vcm+0.075} 921n {vcm+0.225} 1120n {vcm+0.225} 1121n {vcm+0.375}
+ 1320n {vcm+0.375} 1321n {vcm+0.525} 1520n {vcm+0.525} 1521n {vcm+0.575}
+ 1720n {vcm+0.575} 1721n {vcm-0.575})
vinn inn_source 0 pwl(0 {vcm+0.525}
+ 120n {vcm+0.525} 121n {vcm+0.375} 320n {vcm+0.375} 321n {vcm+0.225}
+ 520n {vcm+0.225} 521n {vcm+0.075} 720n {vcm+0.075} 721n {vcm-0.075}
+ 920n {vcm-0.075} 921n {vcm-0.225} 1120n {vcm-0.225} 1121n {vcm-0.375}
+ 1320n {vcm-0.375} 1321n {vcm-0.525} 1520n {vcm-0.525} 1521n {vcm-0.575}
+ 1720n {vcm-0.575} 1721n {vcm+0.575})

.control
set num_threads=1
save v(vdd) i(vvdd) i(vvref) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 100p 2040n

* CODES
* data of conversion n is read in the middle of cycle 0 of conversion n+1, while valid is high
let half = 0.5*v(vdd)
let code = 512*(v(data9) gt half) + 256*(v(data8) gt half) + 128*(v(data7) gt half)
let code = code + 64*(v(data6) gt half) + 32*(v(data5) gt half) + 16*(v(data4) gt half)
let code = code + 8*(v(data3) gt half) + 4*(v(data2) gt half) + 2*(v(data1) gt half) + (v(data0) gt half)
let strobe = v(valid) gt half
let supply_energy = integ(-v(vdd)*i(vvdd))
let reference_energy = integ(-1.2*i(vvref))
linearize code strobe supply_energy reference_energy
let level = 0
while level < 10
  let index = floor((20e-9 + 200e-9*(level + 1) + 8.333e-9)/100e-12 + 0.5)
  let code_read = code[index]
  let strobe_read = strobe[index]
  echo "code_$&level = $&code_read"
  echo "valid_$&level = $&strobe_read"
  let level = level + 1
end

* POWER
* Averaged over the nine conversions from 220 ns, whose codes are read. The inputs are DC
* levels, so this is the power of those codes, not of a sine.
let first = floor(220e-9/100e-12 + 0.5)
let last = floor(2020e-9/100e-12 + 0.5)
let vdd_mw = 1e3*(supply_energy[last] - supply_energy[first])/1.8e-6
let vref_mw = 1e3*(reference_energy[last] - reference_energy[first])/1.8e-6
let total_mw = vdd_mw + vref_mw
echo "vdd_power_mw = $&vdd_mw"
echo "vref_power_mw = $&vref_mw"
echo "power_mw = $&total_mw"
.endc
.end
