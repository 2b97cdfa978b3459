transfer curve: one search, then frames at 1-2-5 steps from 1 pA to 100 nA
.option gmin=1e-15
.param tr=5n
.param first=250u
.param frame=1040u

* photocurrents, changed while the pixel is in reset
ipd pd 0 pwl(0 1p
+ {first+0*frame+1030u} 1p {first+0*frame+1031u} 2p
+ {first+1*frame+1030u} 2p {first+1*frame+1031u} 5p
+ {first+2*frame+1030u} 5p {first+2*frame+1031u} 10p
+ {first+3*frame+1030u} 10p {first+3*frame+1031u} 20p
+ {first+4*frame+1030u} 20p {first+4*frame+1031u} 50p
+ {first+5*frame+1030u} 50p {first+5*frame+1031u} 100p
+ {first+6*frame+1030u} 100p {first+6*frame+1031u} 200p
+ {first+7*frame+1030u} 200p {first+7*frame+1031u} 500p
+ {first+8*frame+1030u} 500p {first+8*frame+1031u} 1n
+ {first+9*frame+1030u} 1n {first+9*frame+1031u} 2n
+ {first+10*frame+1030u} 2n {first+10*frame+1031u} 5n
+ {first+11*frame+1030u} 5n {first+11*frame+1031u} 10n
+ {first+12*frame+1030u} 10n {first+12*frame+1031u} 20n
+ {first+13*frame+1030u} 20n {first+13*frame+1031u} 50n
+ {first+14*frame+1030u} 50n {first+14*frame+1031u} 100n)
ipd_ref pd_ref 0 1n

* search with the reference, then one frame each 1040 us
vref_rst ref_rst_b_source 0 pwl(0 0 40u 0 {40u+tr} {vdd} 240u {vdd} {240u+tr} 0)
vref_sel ref_sel_source 0 pwl(0 0 40u 0 {40u+tr} {vdd} 240u {vdd} {240u+tr} 0)
vsel sel_source 0 pwl(0 0 240u 0 {240u+tr} {vdd})
vaz az_source 0 pulse(0 {vdd} {first} {tr} {tr} {20u-tr} {frame})
vrst rst_b_source 0 pulse(0 {vdd} {first+25u} {tr} {tr} {1000u-tr} {frame})
vsmp smp_source 0 pulse(0 {vdd} {first} {tr} {tr} {1025u-tr} {frame})

* logic clock, reset and search request
* the clock runs only through reset and the search, to save time points
vclk clk 0 pulse(0 {vdd} 10u {tr} {tr} {5u-tr} 10u 24)
vreset reset 0 pwl(0 {vdd} 15u {vdd} {15u+tr} 0)
vstart start 0 pwl(0 0 35u 0 {35u+tr} {vdd} 45u {vdd} {45u+tr} 0)

.include spice/column.spice
.include benches/fixture.inc
.include benches/search_logic.inc
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_search.vvp"]

.control
set num_threads=1
save v(out) v(xcolumn.vcm)
tran 2u 16890u

* held output of each frame, 7 us after the signal sample
let held = vector(16)
let index = 0
while index < 16
  let sample_time = 250e-6 + index*1040e-6 + 1032e-6
  meas tran held_now find v(out) at=$&sample_time
  let held[index] = held_now
  echo "held $&index $&held_now"
  let index = index + 1
end

let steps = held[1,15] - held[0,14]
let min_step_mv = 1000*vecmin(steps)
let sensitivity_mv_per_pa = 1000*(held[2] - held[0])/4

* output change over each decade of the logarithmic region
let slope_1n_10n_mv = 1000*(held[12] - held[9])
let slope_10n_100n_mv = 1000*(held[15] - held[12])
print held
echo "min_step_mv = $&min_step_mv"
echo "sensitivity_mv_per_pa = $&sensitivity_mv_per_pa"
echo "slope_1n_10n_mv = $&slope_1n_10n_mv"
echo "slope_10n_100n_mv = $&slope_10n_100n_mv"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
