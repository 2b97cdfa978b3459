whole column: power-up search, 1 pA frame, blanking search, 100 nA frame, with the held output over each valid window
.option gmin=1e-15 chgtol=1e-16
.param tr=5n

* photocurrents, the main one stepped while its pixel is in reset
ipd pd 0 pwl(0 1p 1551u 1p 1552u 100n)
ipd_ref pd_ref 0 1n

.include spice/column.spice
.include benches/fixture.inc
.include benches/frame_logic.inc
.model frame d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"]

.control
set num_threads=1
save v(out) v(xcolumn.col) v(xcolumn.vref) v(xcolumn.vcm) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(cmp_clk) v(cmp_out) i(vdd) v(vdd)
+ v(main_valid) v(reference_valid)
* the run ends after the main window that follows the 100 nA frame
tran 2u 3270u

* searched codes, read at the dac inputs
let half = 0.5*vecmax(v(vdd))
let bits = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
meas tran code_powerup find bits at=245u
meas tran code_blanking find bits at=1755u

* held outputs of the two frames
meas tran out_dark find v(out) at=1555u
meas tran out_bright find v(out) at=3065u
let span_mv = 1000*(out_bright - out_dark)

* settled held output at each strobe of the blanking search
let blanking_deviation_mv = 0
let strobe = 1
while strobe <= 6
  meas tran strobe_time when v(cmp_clk)=half rise=$&strobe from=1550u
  meas tran out_at_strobe find v(out) at=$&strobe_time
  echo "blanking_strobe $&strobe $&strobe_time"
  let deviation = 1000*abs(out_at_strobe - out_dark)
  if deviation gt blanking_deviation_mv
    let blanking_deviation_mv = deviation
  end
  let strobe = strobe + 1
end

* supply power after the ramp, bias input included
let supply_power = -v(vdd)*i(vdd) + v(vdd)*1u
meas tran power_mean avg supply_power from=20u to=3070u
let power_uw = 1e6*power_mean

* held output over each valid window, two of each kind
* Every measure has a name of its own, because a failed measure keeps an older value.
meas tran reference_start_1 when v(reference_valid)=half rise=1
meas tran reference_stop_1 when v(reference_valid)=half fall=1
meas tran reference_max_1 max v(out) from=$&reference_start_1 to=$&reference_stop_1
meas tran reference_min_1 min v(out) from=$&reference_start_1 to=$&reference_stop_1
echo "hold_window reference 1 $&reference_start_1 $&reference_stop_1 $&reference_max_1 $&reference_min_1"
meas tran reference_start_2 when v(reference_valid)=half rise=2
meas tran reference_stop_2 when v(reference_valid)=half fall=2
meas tran reference_max_2 max v(out) from=$&reference_start_2 to=$&reference_stop_2
meas tran reference_min_2 min v(out) from=$&reference_start_2 to=$&reference_stop_2
echo "hold_window reference 2 $&reference_start_2 $&reference_stop_2 $&reference_max_2 $&reference_min_2"
meas tran main_start_1 when v(main_valid)=half rise=1
meas tran main_stop_1 when v(main_valid)=half fall=1
meas tran main_max_1 max v(out) from=$&main_start_1 to=$&main_stop_1
meas tran main_min_1 min v(out) from=$&main_start_1 to=$&main_stop_1
echo "hold_window main 1 $&main_start_1 $&main_stop_1 $&main_max_1 $&main_min_1"
meas tran main_start_2 when v(main_valid)=half rise=2
meas tran main_stop_2 when v(main_valid)=half fall=2
meas tran main_max_2 max v(out) from=$&main_start_2 to=$&main_stop_2
meas tran main_min_2 min v(out) from=$&main_start_2 to=$&main_stop_2
echo "hold_window main 2 $&main_start_2 $&main_stop_2 $&main_max_2 $&main_min_2"

echo "span_mv = $&span_mv"
echo "power_uw = $&power_uw"
echo "blanking_deviation_mv = $&blanking_deviation_mv"

set filetype=ascii
write column.raw v(out) v(xcolumn.col) v(xcolumn.vref) bits
.endc
.end
