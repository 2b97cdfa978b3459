pixel feedback loop at 100 nA
.option gmin=1e-15 chgtol=1e-16

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 1u
vref vref 0 1.1
vcm vcm_source 0 {0.28*vdd}
rcm vcm_source vcm 100k
ccm vcm 0 2p

* photodiode bench model, 20 fF at every corner
.param pd_side = {sqrt(20e-15/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}
ipd pd 0 100n
xpd pd 0 sky130_fd_pr__cap_mim_m3_1 w={pd_side} l={pd_side}
xjunction 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=0.25e-12 perim=2e-6

* pixel selected and out of reset, loop opened between follower and feedback gate
vrst rst_b 0 {vdd}
vsel sel 0 {vdd}
xpixel vdd 0 vref pd col reset_gate select_gate follower feedback compensation pixel
xdriver vdd 0 rst_b sel reset_gate select_gate compensation row_driver
vinject feedback follower dc 0 ac 1

* column line as at readout: load, wire, comparator input and C1 into the amplifier
xbias vdd 0 ibias col ota_bias buffer_bias comparator_bias column_bias
vbuffer_bias vdd buffer_bias 0
cwire_col col 0 100f
vaz az 0 {vdd}
vsmp smp 0 {vdd}
xamplifier vdd 0 col vcm out az smp ota_bias cds_amp
cnext out 0 0.5p
vtarget vtarget 0 0.45
vclk clk 0 0
xcomparator vdd 0 col vtarget clk decision comparator_bias comparator

.control
set num_threads=1

* vref from an ideal search: the level that puts col at 0.45 V with 1 nA
alter ipd dc=1n
dc vref 0.8 1.6 0.002
meas dc vref_search when v(col)=0.45
alter vref dc=$&vref_search
alter ipd dc=100n

op
ac dec 40 1k 10g
let loop = -v(follower)/v(feedback)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_hz
meas ac dc_gain_db find gain_db at=1e3
let margin = 180 + phase_at_unity
let unity_mhz = unity_hz/1e6
echo "phase_margin_deg = $&margin"
echo "unity_gain_mhz = $&unity_mhz"
echo "loop_gain_1khz_db = $&dc_gain_db"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
