* becsar sine: whole converter, 64 coherent samples at 31/64 of fs, -1 dBFS
.include $ROOT/benches/converter_fixture.inc

.param vcm=0.6
* 31 cycles in 64 conversions of 200 ns, and 1.2 V peak differential less 1 dB
.param fin={31/64*5e6}
.param amplitude={0.6*pow(10, -1/20)}

* INPUTS
vinp inp_source 0 sin({vcm} {amplitude} {fin})
vinn inn_source 0 sin({vcm} {-amplitude} {fin})

.control
set num_threads=1
save v(vdd) i(vvdd) i(vvref) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 100p 13030n

* CODES
* data of conversion n is read in the middle of cycle 0 of conversion n+1, while valid is high
let half = 0.5*v(vdd)
let code = 512*(v(data9) gt half) + 256*(v(data8) gt half) + 128*(v(data7) gt half)
let code = code + 64*(v(data6) gt half) + 32*(v(data5) gt half) + 16*(v(data4) gt half)
let code = code + 8*(v(data3) gt half) + 4*(v(data2) gt half) + 2*(v(data1) gt half) + (v(data0) gt half)
let strobe = v(valid) gt half
* Energy is integrated on the simulator's own time points before linearize, which would
* otherwise miss the current spikes between its grid points.
let supply_energy = integ(-v(vdd)*i(vvdd))
let reference_energy = integ(-1.2*i(vvref))
linearize code strobe supply_energy reference_energy
let point = 0
while point < 64
  let index = floor((20e-9 + 200e-9*(point + 1) + 8.333e-9)/100e-12 + 0.5)
  let code_read = code[index]
  let strobe_read = strobe[index]
  echo "code_$&point = $&code_read"
  echo "valid_$&point = $&strobe_read"
  let point = point + 1
end

* POWER
* averaged over the 64 conversions that are read, from the start of the first to that of the 65th
let first = floor(220e-9/100e-12 + 0.5)
let last = floor(13020e-9/100e-12 + 0.5)
let vdd_mw = 1e3*(supply_energy[last] - supply_energy[first])/12.8e-6
let vref_mw = 1e3*(reference_energy[last] - reference_energy[first])/12.8e-6
let total_mw = vdd_mw + vref_mw
echo "vdd_power_mw = $&vdd_mw"
echo "vref_power_mw = $&vref_mw"
echo "power_mw = $&total_mw"
.endc
.end
