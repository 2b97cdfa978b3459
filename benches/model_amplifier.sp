double-sampling amplifier parameters for the column model: gain, vcm, offset, hold and swing
.option gmin=1e-15 chgtol=1e-16
.param tr=5n

vdd vdd 0 {vdd}
ibias vdd ibias 1u

* amplifier with its bias, vcm from the dac's own divider and the next stage
xbias vdd 0 ibias col ota_bias buffer_bias comparator_bias column_bias
vbuffer_bias vdd buffer_bias 0
vcomparator_bias vdd comparator_bias 0
xdac vdd 0 0 0 0 0 0 vdd tap vcm dac
xamplifier vdd 0 col vcm out az smp ota_bias cds_amp
cnext out 0 0.5p

* column line through the follower's source resistance
* frame: reset level 0.9 V sampled when az falls at 20 us, four signal levels, hold at 80 us and a
* column step after it; then two autozero cycles that drive out into each end of its swing
vcol col_source 0 pwl(0 0.9 30u 0.9 {30u+tr} 0.75 40u 0.75 {40u+tr} 0.55 50u 0.55 {50u+tr} 0.35
+ 60u 0.35 {60u+tr} 0.15 70u 0.15 {70u+tr} 0.6 90u 0.6 {90u+tr} 1.1
+ 100u 1.1 {100u+tr} 1.5 120u 1.5 {120u+tr} 0 140u 0 {140u+tr} 0.1 160u 0.1 {160u+tr} 1.7)
rcol col_source col 16.7k
cwire_col col 0 100f
vaz az_source 0 pwl(0 {vdd} 20u {vdd} {20u+tr} 0 100u 0 {100u+tr} {vdd} 110u {vdd} {110u+tr} 0
+ 140u 0 {140u+tr} {vdd} 150u {vdd} {150u+tr} 0)
vsmp smp_source 0 pwl(0 {vdd} 80u {vdd} {80u+tr} 0 100u 0 {100u+tr} {vdd})
raz az_source az 1k
rsmp smp_source smp 1k

.control
set num_threads=1
save v(col) v(out) v(vcm)
tran 50n 180u

* out against col while smp is high
compose times values 29.9u 39.9u 49.9u 59.9u 69.9u
let index = 0
while index < length(times)
  let when = times[index]
  meas tran col_now find v(col) at=$&when
  meas tran out_now find v(out) at=$&when
  echo "tracking $&col_now $&out_now"
  let index = index + 1
end

* the reset level, the held sample and the column's coupling into the held output
meas tran reset_col find v(col) at=19.9u
meas tran sampled_col find v(col) at=79.9u
meas tran held find v(out) at=85u
meas tran vcm_held find v(vcm) at=85u
meas tran coupled_col find v(col) at=99.9u
meas tran coupled find v(out) at=99.9u
meas tran out_high find v(out) at=139.9u
meas tran out_low find v(out) at=179.9u
echo "hold $&reset_col $&sampled_col $&held $&vcm_held $&coupled_col $&coupled"
echo "swing $&out_low $&out_high"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
