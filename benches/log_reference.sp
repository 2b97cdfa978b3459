log reference: power-up search, the log reference frame and its hold, then a 1 nA frame of the main pixel
.option gmin=1e-15 chgtol=1e-16
.param tr=5n

* photocurrents
ipd pd 0 1n
ipd_ref pd_ref 0 1n

.include spice/column.spice
.include benches/fixture.inc
.include benches/frame_logic.inc
.model frame d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"]

.control
set num_threads=1
save v(out) v(xcolumn.col) v(pd_ref) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vdd) v(reference_valid)
tran 2u 1560u

let half = 0.5*vecmax(v(vdd))
let bits = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
meas tran code find bits at=245u

* log reference at the end of its hold, and the main pixel's held output
meas tran reference_held find v(out) at=519u
meas tran main_held find v(out) at=1555u
let error_signed_mv = 1000*(main_held - reference_held)
let error_mv = abs(error_signed_mv)

* largest excursion of out while reference_valid is high, as in the column bench
meas tran reference_start when v(reference_valid)=half rise=1
meas tran reference_stop when v(reference_valid)=half fall=1
meas tran reference_max max v(out) from=$&reference_start to=$&reference_stop
meas tran reference_min min v(out) from=$&reference_start to=$&reference_stop
let hold_droop_mv = 1000*(reference_max - reference_min)
echo "error_mv = $&error_mv"
echo "error_signed_mv = $&error_signed_mv"
echo "hold_droop_mv = $&hold_droop_mv"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
