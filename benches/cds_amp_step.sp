cds_amp double-sampling step, offset, settling and hold

.option gmin=1e-15 chgtol=1e-16

vsupply vdd 0 {vdd}
iref ibias 0 2u

xdut vdd 0 col vcm out az smp ibias cds_amp
cload out 0 0.5p

* column line through the pixel source impedance
vcolumn col_source 0 pwl(0 0.95 25u 0.95 25.01u 0.85 50u 0.85 50.01u 1.05 75u 1.05 75.01u 0.25
+ 110u 0.25 110.01u 1.05)
rcolumn col_source col 10k
ccolumn col 0 100f

* vcm divider seen from the dac cell
vcommon vcm_source 0 {0.28*vdd}
rcommon vcm_source vcm 100k
ccommon vcm 0 2p

* clocks through a driver resistance
vautozero az_source 0 pwl(0 {vdd} 20u {vdd} 20.005u 0 50u 0 50.005u {vdd} 70u {vdd} 70.005u 0)
rautozero az_source az 1k
vsample smp_source 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
rsample smp_source smp 1k

.control
set num_threads=1
save v(out) v(vcm) v(col) i(vsupply)
tran 2n 302u 0 20n

* gain and offset on the first cycle
meas tran out_before find v(out) at=24.9u > /dev/null
meas tran out_after find v(out) at=45u > /dev/null
meas tran col_before find v(col) at=24.9u > /dev/null
meas tran col_after find v(col) at=45u > /dev/null
meas tran vcm_before find v(vcm) at=24.9u > /dev/null

* settling after the 0.8 V step at 75 us
meas tran out_final find v(out) at=99u > /dev/null
let settle_error = abs(v(out) - out_final)
meas tran settle_time when settle_error=0.0008 cross=last from=75u to=99u > /dev/null

* hold droop after smp falls at 100 us
meas tran hold_start find v(out) at=101u > /dev/null
meas tran hold_end find v(out) at=301u > /dev/null
meas tran supply_current avg i(vsupply) from=30u to=45u > /dev/null

* a failed measure keeps an old value, so each figure prints only when all its inputs exist
if (length(out_before) > 0) & (length(out_after) > 0) & (length(col_before) > 0) & (length(col_after) > 0)
  let gain = (out_after - out_before) / (col_before - col_after)
  print gain
end
if (length(settle_time) > 0)
  let out_settle_us = (settle_time - 75.01e-6) * 1e6
  print out_settle_us
end
if (length(out_before) > 0) & (length(vcm_before) > 0)
  let offset_mv = (out_before - vcm_before) * 1e3
  print offset_mv
end
if (length(hold_start) > 0) & (length(hold_end) > 0)
  let droop_mv = (hold_end - hold_start) * 1e3
  print droop_mv
end
if (length(supply_current) > 0)
  let supply_ua = -supply_current * 1e6
  print supply_ua
end

* ngspice runs backquotes through sh, whose parent is this process; /proc reports ticks of 10 ms
shell python3 $ROOT/scripts/cpu_time.py
.endc

.end
