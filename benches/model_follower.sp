pixel follower and select on the column load, col and the follower output against fd
.option gmin=1e-15 chgtol=1e-16

vdd vdd 0 {vdd}
ibias vdd ibias 1u
vref vref 0 1.1

* fd held by a source, the pixel selected and out of reset
vfd fd 0 1
vrst rst_b_source 0 {vdd}
vsel sel_source 0 {vdd}
rrst rst_b_source rst_b 1k
rsel sel_source sel 1k
xpixel vdd 0 vref fd col reset_gate select_gate follower follower compensation pixel
xdriver vdd 0 rst_b sel reset_gate select_gate compensation row_driver
xbias vdd 0 ibias col ota_bias buffer_bias comparator_bias column_bias
vota_bias vdd ota_bias 0
vbuffer_bias vdd buffer_bias 0
cwire_col col 0 100f

.control
set num_threads=1
let supply = @vdd[dc]
dc vfd 0 $&supply 0.01
let index = 0
while index < length(v(fd))
  let fd_level = v(fd)[index]
  let follower_level = v(follower)[index]
  let col_level = v(col)[index]
  echo "follower $&fd_level $&follower_level $&col_level"
  let index = index + 1
end
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
