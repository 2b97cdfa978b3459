vref load: dark power-up search, frames from 20 nA to 2 uA on the main pixel, and the blanking search after the 2 uA frame
.option gmin=1e-15 chgtol=1e-16
.param tr=5n
.param first=520u
.param frame=1510u

* photocurrents, changed while the pixel is in reset
* the first frame's reset starts at 520 us, and each step falls in a blanking search
ipd pd 0 pwl(0 0
+ {first-10u} 0 {first-9u} 20n
+ {first+0*frame+1031u} 20n {first+0*frame+1032u} 50n
+ {first+1*frame+1031u} 50n {first+1*frame+1032u} 100n
+ {first+2*frame+1031u} 100n {first+2*frame+1032u} 200n
+ {first+3*frame+1031u} 200n {first+3*frame+1032u} 500n
+ {first+4*frame+1031u} 500n {first+4*frame+1032u} 1u
+ {first+5*frame+1031u} 1u {first+5*frame+1032u} 2u)
ipd_ref pd_ref 0 1n

.include spice/column.spice
.include benches/fixture.inc
.include benches/frame_logic.inc
.model frame d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"]

.control
set num_threads=1
save v(out) v(xcolumn.vref) v(pd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vdd)
tran 2u 10820u

let half = 0.5*vecmax(v(vdd))
let bits = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
meas tran code_dark find bits at=245u
meas tran code_bright find bits at=10815u
let bright_search_error_signed_lsb = code_bright - code_dark
let bright_search_error_lsb = abs(bright_search_error_signed_lsb)

* vref with no light, and at the reset sample and the end of the 2 uA frame
meas tran vref_dark find v(xcolumn.vref) at=248u
meas tran vref_reset_sample find v(xcolumn.vref) at=9594u
meas tran vref_integrated find v(xcolumn.vref) at=10599u
let vref_droop_mv = 1000*max(abs(vref_reset_sample - vref_dark), abs(vref_integrated - vref_dark))

* fd against vref when the reset level is sampled with 2 uA
meas tran fd_reset_sample find v(pd) at=9594u
let reset_drop_mv = 1000*(vref_reset_sample - fd_reset_sample)

* held output of each frame, 15 us after the signal sample
let held = vector(7)
let index = 0
while index < 7
  let sample_time = 520e-6 + index*1510e-6 + 1035e-6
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
