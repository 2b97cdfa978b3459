vref buffer tracking over all codes, search trial steps and the pixel reset charge
.option gmin=1e-15 chgtol=1e-16

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 1u

* code bits from one level, so that a dc sweep covers all 64 codes and the transient steps from 63 to 32
* and back. The 1 ns edges pass through the codes between them, too briefly to move the filtered tap.
vcode code 0 dc 0 pwl(0 63 10u 63 10.001u 32 20u 32 20.001u 63)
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

* string, buffer and bias
xbias vdd 0 ibias col ota_bias buffer_bias comparator_bias column_bias
vota_bias vdd ota_bias 0
xdac vdd 0 code0 code1 code2 code3 code4 code5 tap vcm dac
xbuffer vdd 0 tap vref buffer_bias vref_buffer
cwire_vref vref 0 50f
cwire_col col 0 100f

* photodiodes, 20 fF at every corner, with a small junction beside each
.param pd_side = {sqrt(20e-15/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}
ipd pd 0 dc 0 pwl(0 0 30u 0 35u 2u)
xpd pd 0 sky130_fd_pr__cap_mim_m3_1 w={pd_side} l={pd_side}
xjunction 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=0.25e-12 perim=2e-6
ipd_ref pd_ref 0 1n
xpd_ref pd_ref 0 sky130_fd_pr__cap_mim_m3_1 w={pd_side} l={pd_side}
xjunction_ref 0 pd_ref sky130_fd_pr__diode_pw2nd_05v5 area=0.25e-12 perim=2e-6

* search with the main pixel in reset, then a frame of the main pixel that ends in its next reset
vrst rst_b_source 0 dc 0 pwl(0 0 40u 0 40.005u {vdd} 55u {vdd} 55.005u 0)
vsel sel_source 0 dc 0 pwl(0 0 40u 0 40.005u {vdd})
vref_rst ref_rst_b_source 0 {vdd}
vref_sel ref_sel_source 0 dc {vdd} pwl(0 {vdd} 40u {vdd} 40.005u 0)
rrst rst_b_source rst_b 1k
rsel sel_source sel 1k
rref_rst ref_rst_b_source ref_rst_b 1k
rref_sel ref_sel_source ref_sel 1k
xpixel vdd 0 vref pd col reset_gate select_gate pixel_out pixel_out compensation pixel
xdriver vdd 0 rst_b sel reset_gate select_gate compensation row_driver
xreference vdd 0 vref pd_ref col ref_reset_gate ref_select_gate reference_out reference_out ref_compensation pixel
xreference_driver vdd 0 ref_rst_b ref_sel ref_reset_gate ref_select_gate ref_compensation row_driver

.control
set num_threads=1
save vref tap pd

* vref against its tap at every code, at no light and at 2 uA on the main pixel in reset
dc vcode 0 63 1
let error_dark = abs(vref - tap)
meas dc dark_worst max error_dark > /dev/null
let tracking_dark_mv = 1e3*dark_worst
set dark_value = $&tracking_dark_mv
alter ipd dc=2u
dc vcode 0 63 1
let error_bright = abs(vref - tap)
meas dc bright_worst max error_bright > /dev/null
let tracking_bright_mv = 1e3*bright_worst
let tracking_error_mv = max(tracking_bright_mv, $dark_value)
let tracking_dark_mv = $dark_value
print tracking_dark_mv
print tracking_bright_mv
print tracking_error_mv
alter ipd dc=0

* falling and rising trials of 31 codes, then the reset at the end of a frame at 2 uA
tran 20n 65u
meas tran fall_final find v(vref) at=19.9u > /dev/null
let fall_error = abs(v(vref) - fall_final)
meas tran fall_last when fall_error=1m cross=last from=10u to=19.9u > /dev/null
meas tran rise_final find v(vref) at=29.9u > /dev/null
let rise_error = abs(v(vref) - rise_final)
meas tran rise_last when rise_error=1m cross=last from=20u to=29.9u > /dev/null
meas tran reset_before find v(vref) at=54.9u > /dev/null
meas tran reset_lowest min v(vref) from=55u to=65u > /dev/null
meas tran fd_before find v(pd) at=54.9u > /dev/null
let reset_error = abs(v(vref) - reset_before)
meas tran reset_last when reset_error=1m cross=last from=55u to=65u > /dev/null
let settle_fall_us = 1e6*(fall_last - 10u)
let settle_rise_us = 1e6*(rise_last - 20u)
let reset_dip_mv = 1e3*(reset_before - reset_lowest)
let settle_reset_us = 1e6*(reset_last - 55u)
let reset_swing = reset_before - fd_before
print settle_fall_us
print settle_rise_us
print reset_dip_mv
print reset_swing
print settle_reset_us
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
