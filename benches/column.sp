whole column: power-up search, 1 pA frame, blanking search, 100 nA frame
.option gmin=1e-15
.param tr=5n

* photocurrents
ipd pd 0 pwl(0 1p 1270u 1p 1271u 100n)
ipd_ref pd_ref 0 1n

* frame controls
vrst rst_b_source 0 pwl(0 0 265u 0 {265u+tr} {vdd} 1270u {vdd} {1270u+tr} 0 1505u 0 {1505u+tr} {vdd})
vsel sel_source 0 pwl(0 0 240u 0 {240u+tr} {vdd} 1270u {vdd} {1270u+tr} 0 1480u 0 {1480u+tr} {vdd})
vref_rst ref_rst_b_source 0 pwl(0 0 40u 0 {40u+tr} {vdd} 240u {vdd} {240u+tr} 0 1280u 0 {1280u+tr} {vdd} 1480u {vdd} {1480u+tr} 0)
vref_sel ref_sel_source 0 pwl(0 0 40u 0 {40u+tr} {vdd} 240u {vdd} {240u+tr} 0 1280u 0 {1280u+tr} {vdd} 1480u {vdd} {1480u+tr} 0)
vaz az_source 0 pwl(0 0 240u 0 {240u+tr} {vdd} 260u {vdd} {260u+tr} 0 1480u 0 {1480u+tr} {vdd} 1500u {vdd} {1500u+tr} 0)
vsmp smp_source 0 pwl(0 0 240u 0 {240u+tr} {vdd} 1265u {vdd} {1265u+tr} 0 1480u 0 {1480u+tr} {vdd} 2505u {vdd} {2505u+tr} 0)

* logic clock, reset and search requests
* the clock runs only through reset and the two searches, to save time points
vclk clk clock_blanking pulse(0 {vdd} 10u {tr} {tr} {5u-tr} 10u 24)
vclk_blanking clock_blanking 0 pulse(0 {vdd} 1270u {tr} {tr} {5u-tr} 10u 22)
vreset reset 0 pwl(0 {vdd} 15u {vdd} {15u+tr} 0)
vstart start 0 pwl(0 0 35u 0 {35u+tr} {vdd} 45u {vdd} {45u+tr} 0 1275u 0 {1275u+tr} {vdd} 1285u {vdd} {1285u+tr} 0)

.include spice/column.spice
.include benches/fixture.inc
.include benches/search_logic.inc
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_search.vvp"]

.control
set num_threads=1
save v(out) v(xcolumn.col) v(xcolumn.vref) v(xcolumn.vcm) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(cmp_clk) v(cmp_out) i(vdd) v(vdd)
tran 2u 2520u

* searched codes, read at the dac inputs
let half = 0.5*vecmax(v(vdd))
let bits = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
meas tran code_powerup find bits at=245u
meas tran code_blanking find bits at=1485u

* held outputs of the two frames
meas tran out_dark find v(out) at=1268u
meas tran out_bright find v(out) at=2515u
let span_mv = 1000*(out_bright - out_dark)

* settled held output at each strobe of the blanking search
let blanking_deviation_mv = 0
let strobe = 1
while strobe <= 6
  meas tran strobe_time when v(cmp_clk)=half rise=$&strobe from=1270u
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
meas tran power_mean avg supply_power from=20u to=2520u
let power_uw = 1e6*power_mean

echo "span_mv = $&span_mv"
echo "power_uw = $&power_uw"
echo "blanking_deviation_mv = $&blanking_deviation_mv"

set filetype=ascii
write column.raw v(out) v(xcolumn.col) v(xcolumn.vref) bits
.endc
.end
