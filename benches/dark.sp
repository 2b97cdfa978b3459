dark frame with code 32 from the bench
.option gmin=1e-15
.param tr=5n

* photocurrents
ipd pd 0 0
ipd_ref pd_ref 0 1n

* code 32 and an idle comparator, no logic
vcode_high code_high 0 pwl(0 0 10u {vdd})
rcode5 code_high code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
rcmp_clk 0 cmp_clk 1k

* one frame: reset with autozero, reset sample, 1 ms of integration, signal sample
vrst rst_b_source 0 pwl(0 0 45u 0 {45u+tr} {vdd})
vsel sel_source 0 pwl(0 0 20u 0 {20u+tr} {vdd})
vaz az_source 0 pwl(0 0 20u 0 {20u+tr} {vdd} 40u {vdd} {40u+tr} 0)
vsmp smp_source 0 pwl(0 0 20u 0 {20u+tr} {vdd} 1045u {vdd} {1045u+tr} 0)
vref_rst ref_rst_b_source 0 0
vref_sel ref_sel_source 0 0

.include spice/column.spice
.include benches/fixture.inc

.control
set num_threads=1
save v(out) v(xcolumn.vcm) v(pd)
tran 2u 1060u

* double-sampled dark output against vcm
meas tran out_held find v(out) at=1055u
meas tran vcm_held find v(xcolumn.vcm) at=1055u
let offset_mv = 1000*(out_held - vcm_held)

* fd drift over the frame with no photocurrent
meas tran fd_released find v(pd) at=50u
meas tran fd_end find v(pd) at=1045u
let fd_drift_mv = 1000*(fd_end - fd_released)

echo "offset_mv = $&offset_mv"
echo "fd_drift_mv = $&fd_drift_mv"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
