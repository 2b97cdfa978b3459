pixel cell levels under reset and select clip, with ideal row and column drives
* at the default reltol a pixel bench stepped over the reset edge and misplaced the reset's charge
* on fd by up to 15 mV, so this bench tightens it
.option gmin=1e-15 chgtol=1e-16 reltol=1e-4

vdd vdd 0 {vdd}
vref vref 0 1.1

* photodiode, 20 fF at every corner
.param pd_side = {sqrt(20e-15/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}
ipd pd 0 1n
xpd pd 0 sky130_fd_pr__cap_mim_m3_1 w={pd_side} l={pd_side}
xjunction 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=0.25e-12 perim=2e-6

* row lines through 1 kohm, released at 0.5 us with the row driver's 4 ns reset edge, the compensation line falling half way
vreset reset_source 0 dc {vdd} pwl(0 0 0.5u 0 0.504u {vdd})
rreset reset_source reset_gate 1k
vcompensation compensation_source 0 dc 0 pwl(0 {vdd} 0.502u {vdd} 0.5023u 0)
rcompensation compensation_source compensation 1k
vselect select_source 0 {vdd}
rselect select_source select_gate 1k
xpixel vdd 0 vref pd col reset_gate select_gate follower follower compensation pixel

* column load and line
iload col 0 4u
cwire_col col 0 100f

.control
set num_threads=1

* vref from an ideal search: col at 0.45 V with 1 nA
dc vref 0.8 1.6 0.002
meas dc vref_search when v(col)=0.45
alter vref dc=$&dc1.vref_search

* levels under reset
alter vreset dc=0
op
let reset_col = v(col)
let reset_follower = v(follower)
echo "reset_col = $&reset_col"
echo "reset_follower = $&reset_follower"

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
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
