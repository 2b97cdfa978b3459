* supply ramp and bias from the chip's generator
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias vdd ibias 1u

* calibration target through its source impedance
vtarget_source vtarget_source 0 {vtarget}
rtarget vtarget_source vtarget 10k
ctarget vtarget 0 1p

* photodiode junctions, 20 fF at every corner
.param pd_side = {sqrt(20e-15/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}
xpd pd 0 sky130_fd_pr__cap_mim_m3_1 w={pd_side} l={pd_side}
xpd_ref pd_ref 0 sky130_fd_pr__cap_mim_m3_1 w={pd_side} l={pd_side}

* a small kit junction beside each, so that fd stops where a real photodiode would
xjunction 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=0.25e-12 perim=2e-6
xjunction_ref 0 pd_ref sky130_fd_pr__diode_pw2nd_05v5 area=0.25e-12 perim=2e-6

* frame controls arrive through 1 kohm
rrst rst_b_source rst_b 1k
rsel sel_source sel 1k
rref_rst ref_rst_b_source ref_rst_b 1k
rref_sel ref_sel_source ref_sel 1k
raz az_source az 1k
rsmp smp_source smp 1k

* column and the next stage
xcolumn vdd 0 ibias vtarget pd pd_ref rst_b sel ref_rst_b ref_sel az smp
+ code0 code1 code2 code3 code4 code5 cmp_clk cmp_out out column
cnext out 0 0.5p
