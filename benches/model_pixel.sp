pixel parameters for the column model: feedback source-gate voltage, reset switch, FD capacitance and release step
.option gmin=1e-15 chgtol=1e-16

vdd vdd 0 {vdd}
ibias vdd ibias 1u
vref vref 0 1.1
vtarget_level target 0 {vtarget}

* photodiode, 20 fF at every corner, with the small junction of the column benches
.param pd_side = {sqrt(20e-15/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}
ipd pd 0 1n
xpd pd 0 sky130_fd_pr__cap_mim_m3_1 w={pd_side} l={pd_side}
xjunction 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=0.25e-12 perim=2e-6

* pixel selected on the column load, released after 0.1 us in the transient
vrst rst_b_source 0 dc {vdd} pwl(0 0 0.1u 0 0.105u {vdd})
vsel sel_source 0 {vdd}
rrst rst_b_source rst_b 1k
rsel sel_source sel 1k
xpixel vdd 0 vref pd col reset_gate select_gate follower follower compensation pixel
xdriver vdd 0 rst_b sel reset_gate select_gate compensation row_driver
xbias vdd 0 ibias col ota_bias buffer_bias comparator_bias column_bias
vota_bias vdd ota_bias 0
vbuffer_bias vdd buffer_bias 0
cwire_col col 0 100f

* a twin with fd held from vref, for the current of fd's devices near and above vref
vheld fd_held vref 0
ibias_held vdd ibias_held 1u
xheld vdd 0 vref fd_held col_held reset_gate_held select_gate_held follower_held follower_held compensation_held pixel
xdriver_held vdd 0 sel sel reset_gate_held select_gate_held compensation_held row_driver
xbias_held vdd 0 ibias_held col_held ota_bias buffer_bias comparator_bias column_bias
cwire_col_held col_held 0 100f

.control
set num_threads=1

* vref from an ideal search: col at the target with 1 nA
dc vref 0.8 1.6 0.002
let target = v(target)[0]
meas dc vref_search when v(col)=$&target
alter vref dc=$&vref_search
echo "vref_search = $&vref_search"

* settled levels against photocurrent, 1-2-5 from 1 pA to 2 uA
* The loop's vectors live in the const plot, because each op starts a plot of its own.
setplot const
compose currents values 1p 2p 5p 10p 20p 50p 100p 200p 500p 1n 2n 5n 10n 20n 50n 100n 200n 500n 1u 2u
let index = 0
while index < length(currents)
  let current = currents[index]
  alter ipd dc=$&current
  op
  let source_gate = v(vref) - v(follower)
  let fd_level = v(pd)
  let follower_level = v(follower)
  let col_level = v(col)
  echo "feedback $&current $&source_gate $&fd_level $&follower_level $&col_level"
  setplot const
  let index = index + 1
end

* current from vref into fd through fd's devices, with fd from 0.1 V below vref to 0.12 V above
dc vheld -0.1 0.12 0.005
let index = 0
while index < length(v(fd_held))
  let delta = v(fd_held)[index] - v(vref)[index]
  let current = i(vheld)[index]
  echo "well $&delta $&current"
  let index = index + 1
end
setplot const

* reset switch drop with 2 uA on fd
alter vrst dc=0
alter ipd dc=2u
op
let reset_resistance = (v(vref) - v(pd))/2u
echo "reset_resistance = $&reset_resistance"
let supply = v(vdd)
alter vrst dc=$&supply

* release step in the dark
* the reset gate's edge is resolved in 0.02 ns steps, so that the step does not rest on the step control
alter ipd dc=0
tran 0.02n 0.4u 0 0.02n
meas tran fd_reset find v(pd) at=0.09u
meas tran fd_released find v(pd) at=0.4u
let release_step = fd_released - fd_reset
echo "release_step = $&release_step"

* fd capacitance from a 1 nA discharge after release
alter ipd dc=1n
tran 10n 2.7u
meas tran fd_start find v(pd) at=0.6u
meas tran fd_end find v(pd) at=2.6u
let c_fd = 1n*2u/(fd_start - fd_end)
echo "c_fd = $&c_fd"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
