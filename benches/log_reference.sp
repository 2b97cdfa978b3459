log reference: one search, the log reference frame and its hold, then a 1 nA frame of the main pixel
.option gmin=1e-15
.param tr=5n

* photocurrents
ipd pd 0 1n
ipd_ref pd_ref 0 1n

* search with the reference released at 1 nA and the main pixel held in reset
* log reference frame: reset with autozero from 240 us, az falls half a clock before ref_rst_b rises, 5 clocks of integration
* ref_sel falls a clock after smp, so that the column does not move while the sample switch opens
* hold of 20 clocks, then the main frame: reset from 510 us, rst_b rises at 530 us, smp falls exactly 1 ms later
vref_rst ref_rst_b_source 0 pwl(0 0 40u 0 {40u+tr} {vdd} 240u {vdd} {240u+tr} 0 260u 0 {260u+tr} {vdd})
vref_sel ref_sel_source 0 pwl(0 0 40u 0 {40u+tr} {vdd} 320u {vdd} {320u+tr} 0)
vrst rst_b_source 0 pwl(0 0 530u 0 {530u+tr} {vdd})
vsel sel_source 0 pwl(0 0 510u 0 {510u+tr} {vdd})
vaz az_source 0 pwl(0 0 240u 0 {240u+tr} {vdd} 255u {vdd} {255u+tr} 0 510u 0 {510u+tr} {vdd} 525u {vdd} {525u+tr} 0)
vsmp smp_source 0 pwl(0 0 240u 0 {240u+tr} {vdd} 310u {vdd} {310u+tr} 0 510u 0 {510u+tr} {vdd} 1530u {vdd} {1530u+tr} 0)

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
save v(out) v(xcolumn.col) v(pd_ref) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vdd)
tran 2u 1540u

let half = 0.5*vecmax(v(vdd))
let bits = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
meas tran code find bits at=245u

* log reference at the end of its hold, and the main pixel's held output
meas tran reference_held find v(out) at=509u
meas tran reference_sampled find v(out) at=315u
meas tran main_held find v(out) at=1535u
let error_signed_mv = 1000*(main_held - reference_held)
let error_mv = abs(error_signed_mv)
let hold_droop_mv = 1000*(reference_held - reference_sampled)
echo "error_mv = $&error_mv"
echo "error_signed_mv = $&error_signed_mv"
echo "hold_droop_mv = $&hold_droop_mv"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
