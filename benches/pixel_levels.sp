pixel levels under reset, select clip and FD capacitance
* at the default reltol a pixel bench stepped over the reset edge and misplaced the reset's charge
* on fd by up to 15 mV, so this bench tightens it
.option gmin=1e-15 chgtol=1e-16 reltol=1e-4

vdd vdd 0 {vdd}
ibias vdd ibias 1u
vref vref 0 1.1

* photodiode, 20 fF at every corner
.param pd_side = {sqrt(20e-15/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}
.param photodiode = {sw_cap_mim_ca*(pd_side + sw_cap_mim_dw*1e6)^2}
ipd pd 0 1n
xpd pd 0 sky130_fd_pr__cap_mim_m3_1 w={pd_side} l={pd_side}
xjunction 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=0.25e-12 perim=2e-6

* a copy of the junction held at 1.5 V of reverse bias for its leakage
vleakage leakage 0 1.5
xleakage 0 leakage sky130_fd_pr__diode_pw2nd_05v5 area=0.25e-12 perim=2e-6
vphotodiode photodiode_value 0 {photodiode}
rphotodiode photodiode_value 0 1meg

vrst rst_b 0 dc {vdd} pwl(0 0 0.5u 0 0.505u {vdd})
vsel sel 0 {vdd}
xpixel vdd 0 vref pd col reset_gate select_gate follower follower compensation pixel
xdriver vdd 0 rst_b sel reset_gate select_gate compensation row_driver
xbias vdd 0 ibias col ota_bias buffer_bias comparator_bias column_bias
vota_bias vdd ota_bias 0
vbuffer_bias vdd buffer_bias 0
cwire_col col 0 100f

.control
set num_threads=1

* vref from an ideal search: col at 0.45 V with 1 nA
dc vref 0.8 1.6 0.002
meas dc vref_search when v(col)=0.45
alter vref dc=$&dc1.vref_search

* codes to spare below and above the search, from the string's nominal taps of vdd/2 + code*vdd/189
let supply = @vdd[dc]
let code_ideal = 189*(vref_search/supply - 0.5)
let code_spare_low = code_ideal
let code_spare_high = 63 - code_ideal
echo "code_spare_low = $&code_spare_low"
echo "code_spare_high = $&code_spare_high"

* levels under reset
alter vrst dc=0
op
let reset_col = v(col)
let reset_follower = v(follower)
let photodiode_ff = 1e15*v(photodiode_value)
echo "reset_col = $&reset_col"
echo "reset_follower = $&reset_follower"
echo "photodiode_ff = $&photodiode_ff"

* the select clip is the highest col level that a rising fd can reach
dc vref 0.8 $&@vdd[dc] 0.01
meas dc select_clip max v(col)

* fd capacitance from the slope of a 1 nA discharge just after release
alter vref dc=$&dc1.vref_search
tran 10n 3u
meas tran fd_start find v(pd) at=1u
meas tran fd_end find v(pd) at=3u
let c_fd_ff = 1e15*1e-9*2e-6/(fd_start - fd_end)
echo "c_fd_ff = $&c_fd_ff"

* highest col level of a 1 ms dark frame, from 1 us after release
alter ipd dc=0
tran 1u 1001u
meas tran dark_col_max max v(col) from=1.5u to=1000.5u
meas tran fd_released find v(pd) at=1.5u
meas tran fd_dark_end find v(pd) at=1000.5u
let release_step_mv = 1000*(fd_released - dc1.vref_search)
let clip_margin_mv = 1000*(dc2.select_clip - dark_col_max)
let reset_clip_margin_mv = 1000*(dc2.select_clip - op1.reset_col)
echo "release_step_mv = $&release_step_mv"
echo "dark_col_max = $&dark_col_max"
echo "clip_margin_mv = $&clip_margin_mv"
echo "reset_clip_margin_mv = $&reset_clip_margin_mv"

* junction leakage at 85 C, at this corner's process
option temp=85
op
let junction_leakage_pa = -1e12*i(vleakage)
echo "junction_leakage_pa = $&junction_leakage_pa"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
