fixed pattern at 10 nA after calibration
.option gmin=1e-15
.param tr=5n

* photocurrents
ipd pd 0 10n
ipd_ref pd_ref 0 1n

* search with the reference, then one frame
vref_rst ref_rst_b_source 0 pwl(0 0 40u 0 {40u+tr} {vdd} 240u {vdd} {240u+tr} 0)
vref_sel ref_sel_source 0 pwl(0 0 40u 0 {40u+tr} {vdd} 240u {vdd} {240u+tr} 0)
vsel sel_source 0 pwl(0 0 240u 0 {240u+tr} {vdd})
vaz az_source 0 pwl(0 0 240u 0 {240u+tr} {vdd} 260u {vdd} {260u+tr} 0)
vrst rst_b_source 0 pwl(0 0 265u 0 {265u+tr} {vdd})
vsmp smp_source 0 pwl(0 0 240u 0 {240u+tr} {vdd} 1265u {vdd} {1265u+tr} 0)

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
save v(out) v(xcolumn.vcm) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vdd)
tran 2u 1275u

let half = 0.5*vecmax(v(vdd))
let bits = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
meas tran code find bits at=245u
meas tran out_held find v(out) at=1272u
meas tran vcm_held find v(xcolumn.vcm) at=1272u
let output_mv = 1000*(out_held - vcm_held)
echo "output_mv = $&output_mv"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
