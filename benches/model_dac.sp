dac taps and vref buffer offset for the column model
.option gmin=1e-15 chgtol=1e-16

vdd vdd 0 {vdd}
ibias vdd ibias 1u

* code bits from one level
vcode code 0 0
bcode0 code0_source 0 v={vdd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
bcode1 code1_source 0 v={vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bcode2 code2_source 0 v={vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bcode3 code3_source 0 v={vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bcode4 code4_source 0 v={vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bcode5 code5_source 0 v={vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k

* string, buffer and bias, vref loaded by the reference pixel's 1 nA
xbias vdd 0 ibias col ota_bias buffer_bias comparator_bias column_bias
vota_bias vdd ota_bias 0
vcomparator_bias vdd comparator_bias 0
vcol col 0 0.45
xdac vdd 0 code0 code1 code2 code3 code4 code5 tap vcm dac
xbuffer vdd 0 tap vref buffer_bias vref_buffer
iload vref 0 1n
cwire_vref vref 0 50f

.control
set num_threads=1

* the taps are ratiometric, so a few codes across the range show the buffer
setplot const
compose codes values 0 9 18 27 36 45 54 63
let index = 0
while index < length(codes)
  let code = codes[index]
  alter vcode dc=$&code
  op
  let tap_level = v(tap)
  let vref_level = v(vref)
  let vcm_level = v(vcm)
  let supply = v(vdd)
  echo "code $&code $&tap_level $&vref_level $&vcm_level $&supply"
  setplot const
  let index = index + 1
end
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
