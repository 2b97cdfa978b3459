fixed pattern at 10 nA: power-up search, log reference and one frame
.option gmin=1e-15 chgtol=1e-16
.param tr=5n

* photocurrents
ipd pd 0 10n
ipd_ref pd_ref 0 1n

.include spice/column.spice
.include benches/fixture.inc
.include benches/frame_logic.inc
.model frame d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"]

.control
set num_threads=1
save v(out) v(xcolumn.vcm) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vdd)
tran 2u 1560u

let half = 0.5*vecmax(v(vdd))
let bits = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
meas tran code find bits at=245u
meas tran out_held find v(out) at=1555u
meas tran vcm_held find v(xcolumn.vcm) at=1555u
let output_mv = 1000*(out_held - vcm_held)
echo "output_mv = $&output_mv"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
