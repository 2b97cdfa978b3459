cds_amp loop gain in the autozero and amplify phases

.option gmin=1e-15 chgtol=1e-16

vsupply vdd 0 {vdd}
iref ibias 0 2u

xdut vdd 0 col vcm out az smp ibias cds_amp
cload out 0 0.5p

vcolumn col_source 0 0.95
rcolumn col_source col 10k
ccolumn col 0 100f

vcommon vcm_source 0 {0.28*vdd}
rcommon vcm_source vcm 100k
ccommon vcm 0 2p

vautozero az_source 0 {vdd}
rautozero az_source az 1k
vsample smp_source 0 {vdd}
rsample smp_source smp 1k

* The loop is opened where its feedback element (MFB in autozero, C2 in amplify) meets the summing node, so
* C2, the switches and the next stage all stay on the output side. A plain deck can't cut a net inside
* cds_amp, so the probe's series source is applied by its Norton equivalent: replicas of MFB and of C2,
* biased at the same operating point, draw the current that the source would change, and controlled
* sources put it into the cell's own nets. Keep the replicas equal to MFB and to the four C2 units.

* dc copies of the switch terminals, ac grounded
ecopy_out copy_out_raw 0 out 0 1
rcopy_out copy_out_raw copy_out 1g
ccopy_out copy_out 0 1
ecopy_sum copy_sum_raw 0 xdut.sum 0 1
rcopy_sum copy_sum_raw copy_sum 1g
ccopy_sum copy_sum 0 1
ecopy_gate copy_gate_raw 0 xdut.az_p 0 1
rcopy_gate copy_gate_raw copy_gate 1g
ccopy_gate copy_gate 0 1

* MFB replica driven at its source
xswitch_s switch_s_drain copy_gate switch_s_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vswitch_s_drain switch_s_drain copy_out 0
vswitch_s_source switch_s_source copy_sum dc 0 ac 0

* MFB replica driven at its drain
xswitch_d switch_d_drain copy_gate switch_d_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vswitch_d_drain switch_d_drain copy_out dc 0 ac 0
vswitch_d_source switch_d_source copy_sum 0

* C2 replica
vcap_drive cap_top 0 dc 0 ac 0
xcap_a cap_top cap_bottom sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xcap_b cap_top cap_bottom sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xcap_c cap_top cap_bottom sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
xcap_d cap_top cap_bottom sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75 MF=1 m=1
vcap_sense cap_bottom 0 0

* voltage injection, Norton form
fswitch_sum 0 xdut.sum vswitch_s_source -1
fswitch_out 0 out vswitch_s_drain -1
fcap_sum 0 xdut.sum vcap_sense 1
fcap_far 0 xdut.c2f vcap_sense -1

* current injection
iinject 0 xdut.sum dc 0 ac 0

* with az low nothing else sets the summing node's dc level, so this holds it near the autozero point
* against the junction leakage of the switches on that node, 1.5 pA at ff_hot. Below its corner near
* 30 Hz the loop gain through C2 falls under 0 dB, so the amplify crossing is taken as the first fall.
rhold out xdut.sum 1e10

* ota alone in unity feedback for its open-loop gain
vota vdd_ota 0 {vdd}
iota ibias_ota 0 2u
xota vdd_ota 0 vcm_ota ota_feedback ota_out ibias_ota ota
vcm_ota vcm_ota 0 {0.28*vdd}
lota ota_out ota_feedback 1e9
cota ota_feedback ota_drive 1
vota_drive ota_drive vcm_ota dc 0 ac 1
cota_load ota_out 0 0.5p

.control
set num_threads=1
save out xdut.sum xdut.c2f ota_out ota_feedback i(vswitch_s_source) i(vswitch_s_drain) i(vswitch_d_source)
+ i(vcap_sense)

* open-loop gain of the ota alone
ac dec 10 1 10
let ota_gain = db(-v(ota_out) / v(ota_feedback))
meas ac dc_gain find ota_gain at=1 > /dev/null
alter @vota_drive[acmag] = 0

* autozero phase, voltage then current injection
alter @vswitch_s_source[acmag] = 1
alter @vswitch_d_drain[acmag] = 1
ac dec 20 10 1g
alter @vswitch_s_source[acmag] = 0
alter @vswitch_d_drain[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10 1g
alter @iinject[acmag] = 0
let y_ss = -ac2.i(vswitch_s_source)
let y_sd = -ac2.i(vswitch_d_source)
let sum_v = ac2.v(xdut.sum)
let tv = -(sum_v - 1) / sum_v
let into_switch = y_ss * v(xdut.sum) + y_sd * v(out)
let ti = into_switch / (1 - into_switch)
let loop_reset = (tv * ti - 1) / (tv + ti + 2)
let loop_reset_db = db(loop_reset)
let loop_reset_phase = 180 / pi * cph(loop_reset)
meas ac reset_crossing when loop_reset_db=0 > /dev/null
meas ac reset_phase find loop_reset_phase when loop_reset_db=0 > /dev/null

* amplify phase
alter vautozero dc = 0
alter @vcap_drive[acmag] = 1
ac dec 20 10 1g
alter @vcap_drive[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10 1g
let y_cap = ac4.i(vcap_sense)
let sum_v = ac4.v(xdut.sum)
let tv = -(sum_v - 1) / sum_v
let into_cap = y_cap * (v(xdut.sum) - v(xdut.c2f))
let ti = into_cap / (1 - into_cap)
let loop_amplify = (tv * ti - 1) / (tv + ti + 2)
let loop_amplify_db = db(loop_amplify)
let loop_amplify_phase = 180 / pi * cph(loop_amplify)
meas ac amplify_crossing when loop_amplify_db=0 fall=1 > /dev/null
meas ac amplify_phase find loop_amplify_phase when loop_amplify_db=0 fall=1 > /dev/null

* a failed measure keeps an old value, so a figure prints only when its measures ran
if length(ac1.dc_gain) > 0
  let dc_gain_db = ac1.dc_gain
  print dc_gain_db
end
if length(ac3.reset_phase) > 0
  let phase_margin_reset_deg = 180 + ac3.reset_phase
  print phase_margin_reset_deg
end
if (length(amplify_phase) > 0) & (length(amplify_crossing) > 0)
  let phase_margin_amplify_deg = 180 + amplify_phase
  let unity_gain_mhz = amplify_crossing / 1e6
  print phase_margin_amplify_deg
  print unity_gain_mhz
end
if (length(ac3.reset_phase) > 0) & (length(amplify_phase) > 0)
  let phase_margin_deg = 180 + min(ac3.reset_phase, amplify_phase)
  print phase_margin_deg
end

shell python3 $ROOT/scripts/cpu_time.py
.endc

.end
