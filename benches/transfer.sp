transfer curve: frames at 1-2-5 steps from 1 pA to 100 nA, each followed by its blanking search
.option gmin=1e-15 chgtol=1e-16
.param tr=5n

* frames of 1510 us, the first reset at 520 us; each photocurrent is
* stepped at the start of the blanking search, while the pixel is in reset
.param first=520u
.param frame=1510u

ipd pd 0 pwl(0 1p
+ {first+0*frame+1031u} 1p {first+0*frame+1032u} 2p
+ {first+1*frame+1031u} 2p {first+1*frame+1032u} 5p
+ {first+2*frame+1031u} 5p {first+2*frame+1032u} 10p
+ {first+3*frame+1031u} 10p {first+3*frame+1032u} 20p
+ {first+4*frame+1031u} 20p {first+4*frame+1032u} 50p
+ {first+5*frame+1031u} 50p {first+5*frame+1032u} 100p
+ {first+6*frame+1031u} 100p {first+6*frame+1032u} 200p
+ {first+7*frame+1031u} 200p {first+7*frame+1032u} 500p
+ {first+8*frame+1031u} 500p {first+8*frame+1032u} 1n
+ {first+9*frame+1031u} 1n {first+9*frame+1032u} 2n
+ {first+10*frame+1031u} 2n {first+10*frame+1032u} 5n
+ {first+11*frame+1031u} 5n {first+11*frame+1032u} 10n
+ {first+12*frame+1031u} 10n {first+12*frame+1032u} 20n
+ {first+13*frame+1031u} 20n {first+13*frame+1032u} 50n
+ {first+14*frame+1031u} 50n {first+14*frame+1032u} 100n)
ipd_ref pd_ref 0 1n

.include spice/column.spice
.include benches/fixture.inc
.include benches/frame_logic.inc
.model frame d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"]

.control
set num_threads=1
save v(out) v(xcolumn.vcm)
tran 2u 24210u

* held output of each frame, 15 us after the signal sample
let held = vector(16)
let index = 0
while index < 16
  let sample_time = 520e-6 + index*1510e-6 + 1035e-6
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
