calibration: search from code 63 with the column at the main pixel's reset level
.option gmin=1e-15 chgtol=1e-16
.param tr=5n

* photocurrents
ipd pd 0 0
ipd_ref pd_ref 0 1n

* first search with no pixel on the line drives the code to 63
* then the main pixel holds the line at its reset level for two clocks
* and the reference is released and selected as the second search starts
vsel sel_source 0 pwl(0 0 240u 0 {240u+tr} {vdd} 260u {vdd} {260u+tr} 0)
vrst rst_b_source 0 0
vaz az_source 0 0
vsmp smp_source 0 0
vref_rst ref_rst_b_source 0 pwl(0 0 260u 0 {260u+tr} {vdd})
vref_sel ref_sel_source 0 pwl(0 0 260u 0 {260u+tr} {vdd})

* logic clock, reset and search requests
vclk clk 0 pulse(0 {vdd} 10u {tr} {tr} {5u-tr} 10u)
vreset reset 0 pwl(0 {vdd} 15u {vdd} {15u+tr} 0)
vstart start 0 pwl(0 0 35u 0 {35u+tr} {vdd} 45u {vdd} {45u+tr} 0 255u 0 {255u+tr} {vdd} 265u {vdd} {265u+tr} 0)

.include spice/column.spice
.include benches/fixture.inc
.include benches/search_logic.inc
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_search.vvp"]

.control
set num_threads=1
save v(xcolumn.col) v(vtarget_source) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vdd)
tran 2u 525u

let half = 0.5*vecmax(v(vdd))
let bits = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
meas tran code_start find bits at=250u
meas tran code_searched find bits at=465u

* column at each strobe of the second search
let strobe = 0
while strobe < 6
  let strobe_time = 305e-6 + strobe*30e-6
  meas tran column_at_strobe find v(xcolumn.col) at=$&strobe_time
  echo "strobe $&strobe $&column_at_strobe"
  let strobe = strobe + 1
end

* reference output settled on the searched code
meas tran reference_settled find v(xcolumn.col) at=520u
meas tran target find v(vtarget_source) at=520u
let reference_error_mv = 1000*(reference_settled - target)
echo "reference_error_signed_mv = $&reference_error_mv"
.endc
.end
