dark frame after the power-up search and the log reference
.option gmin=1e-15 chgtol=1e-16
.param tr=5n

* photocurrents
ipd pd 0 0
ipd_ref pd_ref 0 1n

.include spice/column.spice
.include benches/fixture.inc
.include benches/frame_logic.inc
.model frame d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"]

.control
set num_threads=1
save v(out) v(xcolumn.vcm) v(pd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vdd)
tran 2u 1560u

let half = 0.5*vecmax(v(vdd))
let bits = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
meas tran code find bits at=245u

* double-sampled dark output against vcm
meas tran out_held find v(out) at=1555u
meas tran vcm_held find v(xcolumn.vcm) at=1555u
let offset_mv = 1000*(out_held - vcm_held)

* release step, fd 5 us after the reset's release against fd under reset
meas tran fd_reset find v(pd) at=539u
meas tran fd_released find v(pd) at=545u
let release_step_mv = abs(1000*(fd_released - fd_reset))
echo "release_step_mv = $&release_step_mv"

* fd drift over the frame with no photocurrent
meas tran fd_end find v(pd) at=1539u
let fd_drift_mv = 1000*(fd_end - fd_released)
let dark_drift_mv = abs(fd_drift_mv)

echo "offset_mv = $&offset_mv"
echo "fd_drift_mv = $&fd_drift_mv"
echo "dark_drift_mv = $&dark_drift_mv"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
