vref load: dark search, frames from 20 nA to 2 uA on the main pixel, then a search with 2 uA on it
.option gmin=1e-15
.param tr=5n
.param first=250u
.param frame=1040u

* photocurrents, changed while the pixel is in reset
ipd pd 0 pwl(0 0
+ {first-10u} 0 {first-9u} 20n
+ {first+0*frame+1030u} 20n {first+0*frame+1031u} 50n
+ {first+1*frame+1030u} 50n {first+1*frame+1031u} 100n
+ {first+2*frame+1030u} 100n {first+2*frame+1031u} 200n
+ {first+3*frame+1030u} 200n {first+3*frame+1031u} 500n
+ {first+4*frame+1030u} 500n {first+4*frame+1031u} 1u
+ {first+5*frame+1030u} 1u {first+5*frame+1031u} 2u)
ipd_ref pd_ref 0 1n

* dark search with the reference, seven frames of the main pixel, then the bright search from 7540 us
vref_rst ref_rst_b_source 0 pwl(0 0 40u 0 {40u+tr} {vdd} 240u {vdd} {240u+tr} 0 7540u 0 {7540u+tr} {vdd})
vref_sel ref_sel_source 0 pwl(0 0 40u 0 {40u+tr} {vdd} 240u {vdd} {240u+tr} 0 7540u 0 {7540u+tr} {vdd})
vsel sel_source 0 pwl(0 0 240u 0 {240u+tr} {vdd} 7530u {vdd} {7530u+tr} 0)
vaz az_source 0 pulse(0 {vdd} {first} {tr} {tr} {20u-tr} {frame} 7)
vrst rst_b_source 0 pulse(0 {vdd} {first+25u} {tr} {tr} {1000u-tr} {frame} 7)
vsmp smp_source 0 pulse(0 {vdd} {first} {tr} {tr} {1025u-tr} {frame} 7)

* logic clock, reset and search requests
* the clock runs only through reset and the two searches, to save time points
vclk clk clock_bright pulse(0 {vdd} 10u {tr} {tr} {5u-tr} 10u 24)
vclk_bright clock_bright 0 pulse(0 {vdd} 7530u {tr} {tr} {5u-tr} 10u 22)
vreset reset 0 pwl(0 {vdd} 15u {vdd} {15u+tr} 0)
vstart start 0 pwl(0 0 35u 0 {35u+tr} {vdd} 45u {vdd} {45u+tr} 0 7535u 0 {7535u+tr} {vdd} 7545u {vdd} {7545u+tr} 0)

.include spice/column.spice
.include benches/fixture.inc
.include benches/search_logic.inc
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_search.vvp"]

.control
set num_threads=1
save v(out) v(xcolumn.vref) v(pd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vdd)
tran 2u 7750u

let half = 0.5*vecmax(v(vdd))
let bits = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
meas tran code_dark find bits at=245u
meas tran code_bright find bits at=7745u
let bright_search_error_signed_lsb = code_bright - code_dark
let bright_search_error_lsb = abs(bright_search_error_signed_lsb)

* vref with no light, and at the reset sample and the end of the 2 uA frame
meas tran vref_dark find v(xcolumn.vref) at=248u
meas tran vref_reset_sample find v(xcolumn.vref) at=6509u
meas tran vref_integrated find v(xcolumn.vref) at=7514u
let vref_droop_mv = 1000*max(abs(vref_reset_sample - vref_dark), abs(vref_integrated - vref_dark))

* fd against vref when the reset level is sampled with 2 uA
meas tran fd_reset_sample find v(pd) at=6509u
let reset_drop_mv = 1000*(vref_reset_sample - fd_reset_sample)

* held output of each frame, 7 us after the signal sample
let held = vector(7)
let index = 0
while index < 7
  let sample_time = 250e-6 + index*1040e-6 + 1032e-6
  meas tran held_now find v(out) at=$&sample_time
  let held[index] = held_now
  let index = index + 1
end
let overrange_steps = held[3,6] - held[2,5]
let overrange_min_step_mv = 1000*vecmin(overrange_steps)
print held

echo "vref_droop_mv = $&vref_droop_mv"
echo "overrange_min_step_mv = $&overrange_min_step_mv"
echo "reset_drop_mv = $&reset_drop_mv"
echo "bright_search_error_lsb = $&bright_search_error_lsb"
echo "bright_search_error_signed_lsb = $&bright_search_error_signed_lsb"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
