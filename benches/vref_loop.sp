vref buffer loop gain at no light and at 2 uA
.option gmin=1e-15 chgtol=1e-16

* supplies, bias and target
vdd vdd 0 {vdd}
ibias vdd ibias 1u
vtarget target 0 {vtarget}

* code bits through 1 kohm, set by the search below
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 0
vcode4 code4_source 0 0
vcode5 code5_source 0 {vdd}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k

* string, buffer and bias
xbias vdd 0 ibias col ota_bias buffer_bias comparator_bias column_bias
vota_bias vdd ota_bias 0
xdac vdd 0 code0 code1 code2 code3 code4 code5 tap vcm dac
vbuffer_supply vdd buffer_supply 0
xbuffer buffer_supply 0 tap vref buffer_bias vref_buffer
cwire_vref vref 0 50f
cwire_col col 0 100f

* photodiodes, 20 fF at every corner, with a small junction beside each
.param pd_side = {sqrt(20e-15/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}
ipd pd 0 0
xpd pd 0 sky130_fd_pr__cap_mim_m3_1 w={pd_side} l={pd_side}
xjunction 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=0.25e-12 perim=2e-6
ipd_ref pd_ref 0 1n
xpd_ref pd_ref 0 sky130_fd_pr__cap_mim_m3_1 w={pd_side} l={pd_side}
xjunction_ref 0 pd_ref sky130_fd_pr__diode_pw2nd_05v5 area=0.25e-12 perim=2e-6

* main pixel held in reset and deselected, reference released and selected, as in a blanking search
vrst rst_b 0 0
vsel sel 0 0
vref_rst ref_rst_b 0 {vdd}
vref_sel ref_sel 0 {vdd}
xpixel vdd 0 vref pd col reset_gate select_gate pixel_out pixel_out compensation pixel
xdriver vdd 0 rst_b sel reset_gate select_gate compensation row_driver
xreference vdd 0 vref pd_ref col ref_reset_gate ref_select_gate reference_out reference_out ref_compensation pixel
xreference_driver vdd 0 ref_rst_b ref_sel ref_reset_gate ref_select_gate ref_compensation row_driver

* The loop is opened at the gate of Mpair_out, where vref returns to the first stage. A plain deck
* can't cut a net inside vref_buffer, so the probe's series source is applied in Norton form: a
* replica of Mpair_out at the same operating point, driven at its gate, gives the currents that the
* source would add, and controlled sources put them into the cell's nets. A second replica follows
* every terminal of Mpair_out and gives its gate current for the current injection. Keep both
* replicas equal to Mpair_out.

* dc copies of the pair device's terminals, ac grounded
* The replica carries the pair's dc current, so its drain and source draw it through inductors, and only
* their ac current reaches the sense sources that drive the cell.
ecopy_gate copy_gate_raw 0 vref 0 1
rcopy_gate copy_gate_raw copy_gate 1g
ccopy_gate copy_gate 0 1
ecopy_drain copy_drain 0 xbuffer.mirror 0 1
lcopy_drain copy_drain inject_drain 1g
ecopy_source copy_source 0 buffer_bias 0 1
lcopy_source copy_source inject_source 1g

* replica driven at its gate
xinject inject_drain inject_gate inject_source 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vinject_gate inject_gate copy_gate dc 0 ac 0
cinject_drain inject_drain sense_drain 1
vsense_drain sense_drain 0 0
cinject_source inject_source sense_source 1
vsense_source sense_source 0 0

* voltage injection, Norton form
finject_drain 0 xbuffer.mirror vsense_drain 1
finject_source 0 buffer_bias vsense_source 1
finject_gate 0 vref vinject_gate 1

* replica that follows Mpair_out, for the gate current
efollow_gate follow_gate_raw 0 vref 0 1
vfollow_gate follow_gate_raw follow_gate 0
efollow_drain follow_drain 0 xbuffer.mirror 0 1
efollow_source follow_source 0 buffer_bias 0 1
xfollow follow_drain follow_gate follow_source 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* current injection
iinject 0 vref dc 0 ac 0

.control
set num_threads=1
save vref tap col target xbuffer.mirror buffer_bias i(vfollow_gate) i(vbuffer_supply)

* code from an ideal search: the largest code whose reference column lies below the target at 1 nA
setplot const
let supply = @vdd[dc]
let code = 0
let weight = 32
while weight ge 1
  let trial = code + weight
  let remainder = trial
  let bit = 0
  while bit < 6
    let level = supply*(remainder - 2*floor(remainder/2))
    alter vcode$&bit dc=$&level
    let remainder = floor(remainder/2)
    let bit = bit + 1
  end
  op
  let below = v(col) lt v(target)
  set below_value = $&below
  setplot const
  if $below_value gt 0.5
    let code = trial
  end
  let weight = floor(weight/2)
end
let remainder = code
let bit = 0
while bit < 6
  let level = supply*(remainder - 2*floor(remainder/2))
  alter vcode$&bit dc=$&level
  let remainder = floor(remainder/2)
  let bit = bit + 1
end
echo "code = $&code"

* droop from no light to 2 uA on the main pixel, dc
op
set dark_point = $curplot
alter ipd dc=2u
op
let droop_mv = 1e3*({$dark_point}.vref - vref)
let offset_mv = 1e3*({$dark_point}.vref - {$dark_point}.tap)
let supply_ua = 1e6*{$dark_point}.vbuffer_supply#branch
set supply_value = $&supply_ua
set droop_value = $&droop_mv
set offset_value = $&offset_mv

* loop gain at 2 uA: voltage injection, then current injection
alter @vinject_gate[acmag] = 1
ac dec 20 10 1g
set voltage_run = $curplot
alter @vinject_gate[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10 1g
alter @iinject[acmag] = 0
let tv = -{$voltage_run}.vref/({$voltage_run}.vref + 1)
let into_gate = i(vfollow_gate)
let ti = (1 - into_gate)/into_gate
let loop_bright = (tv*ti - 1)/(tv + ti + 2)
let loop_bright_db = db(loop_bright)
let loop_bright_phase = 180/pi*cph(loop_bright)
meas ac bright_unity when loop_bright_db=0 fall=1 > /dev/null
meas ac bright_phase find loop_bright_phase when loop_bright_db=0 fall=1 > /dev/null
if (length(bright_unity) > 0) & (length(bright_phase) > 0)
  let margin = 180 + bright_phase
  set bright_margin = $&margin
  set bright_crossing = $&bright_unity
end

* the same at no light
alter ipd dc=0
alter @vinject_gate[acmag] = 1
ac dec 20 10 1g
set voltage_run = $curplot
alter @vinject_gate[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10 1g
alter @iinject[acmag] = 0
let tv = -{$voltage_run}.vref/({$voltage_run}.vref + 1)
let into_gate = i(vfollow_gate)
let ti = (1 - into_gate)/into_gate
let loop_dark = (tv*ti - 1)/(tv + ti + 2)
let loop_dark_db = db(loop_dark)
let loop_dark_phase = 180/pi*cph(loop_dark)
meas ac dark_unity when loop_dark_db=0 fall=1 > /dev/null
meas ac dark_phase find loop_dark_phase when loop_dark_db=0 fall=1 > /dev/null
if (length(dark_unity) > 0) & (length(dark_phase) > 0)
  let margin = 180 + dark_phase
  set dark_margin = $&margin
  set dark_crossing = $&dark_unity
end

* a failed measure keeps an old value, so a figure prints only when its measures ran
setplot const
if $?bright_margin & $?dark_margin
  let phase_margin_bright_deg = $bright_margin
  let phase_margin_dark_deg = $dark_margin
  let phase_margin_deg = min(phase_margin_bright_deg, phase_margin_dark_deg)
  let unity_gain_mhz = min($bright_crossing, $dark_crossing)/1e6
  print phase_margin_dark_deg
  print phase_margin_bright_deg
  print phase_margin_deg
  print unity_gain_mhz
end
let droop_mv = $droop_value
let offset_mv = $offset_value
let supply_ua = $supply_value
print droop_mv
print offset_mv
print supply_ua
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
