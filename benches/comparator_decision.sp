comparator decision testbench

* gear and a tight reltol keep the hold latch from flipping on a long time step
.option gmin=1e-15 chgtol=1e-16 method=gear reltol=1e-4
.param trial=1 trialv=0 offset=0

vsupply vdd 0 {vdd}

* target through its source impedance
vtarget target 0 {vtarget}
rtarget target inn 10k
ctarget inn 0 1p

* column line as a 60 uS follower into 100 fF
vbase base 0 {vtarget}
.func drive(x) {trial*trialv + (1-trial)*x}
vstep colsrc base pwl(
+ 0 {drive(offset-1m)}
+ 12u {drive(offset-1m)} 12.005u {drive(offset+1m)}
+ 22u {drive(offset+1m)} 22.005u {drive(offset-1m)}
+ 32u {drive(offset-1m)} 32.005u {drive(offset+1m)}
+ 42u {drive(offset+1m)} 42.005u {drive(offset-1m)}
+ 52u {drive(offset-1m)} 52.005u {drive(-vtarget)}
+ 62u {drive(-vtarget)} 62.005u {drive(vdd-vtarget)}
+ 72u {drive(vdd-vtarget)} 72.005u {drive(1.3-vtarget)}
+ 82u {drive(1.3-vtarget)} 82.005u {drive(0.9-vtarget)}
+ 92u {drive(0.9-vtarget)} 92.005u {drive(offset-1m)})
rcolumn colsrc inp 16.7k
ccolumn inp 0 100f

* 100 kHz strobe, high evaluates
vclock clkgen 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclock clkgen clk 1k

* 1 uA from the column bias
ibias_comparator bias 0 1u
xdut vdd 0 inp inn clk out bias comparator

* estimated wire load and the logic input
cwire out 0 5f
abridge [out] [out_digital] bridge
.model bridge adc_bridge(in_low=0.5 in_high=1.2)

.control
set num_threads=1
set cpu_total = 0

* trip point by bisection, one strobe per trial after a flushing one
setplot const
let low = -20m
let high = 20m
let count = 0
while count < 12
  let middle = (low + high)/2
  alterparam trialv = $&middle
  reset
  save v(vdd) v(out)
  tran 20n 20u
  rusage time > cpu_time.txt
  set cpu_run = `cut -c32- cpu_time.txt`
  meas tran level find v(out) at=19.9u > /dev/null
  meas tran supply find v(vdd) at=19.9u > /dev/null
  let high_out = level gt supply/2
  set decided_high = $&high_out
  setplot const
  let cpu_sum = $cpu_total + $cpu_run
  set cpu_total = $&cpu_sum
  if $decided_high gt 0.5
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end
let offset_v = (low + high)/2
let offset_mv = 1e3*offset_v
set offset_value = $&offset_v

* 1 mV about the trip point, then inputs at the rails
alterparam trial = 0
alterparam offset = $offset_value
reset
save v(vdd) v(inp) v(inn) v(clk) v(out) v(colsrc) i(vsupply)
tran 5n 100u
rusage time > cpu_time.txt
set cpu_run = `cut -c32- cpu_time.txt`
let half = v(vdd)[0]/2
meas tran rise_a trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=1 td=14u > /dev/null
meas tran fall_a trig v(clk) val=$&half rise=3 targ v(out) val=$&half fall=1 td=24u > /dev/null
meas tran rise_b trig v(clk) val=$&half rise=4 targ v(out) val=$&half rise=1 td=34u > /dev/null
meas tran fall_b trig v(clk) val=$&half rise=5 targ v(out) val=$&half fall=1 td=44u > /dev/null
let decision_ns = 1e9*max(max(rise_a, fall_a), max(rise_b, fall_b))

* column disturbance, overall and while the decision is open
let kick = abs(v(inp) - v(colsrc))
meas tran kick_peak max kick from=10u to=51u > /dev/null
let open_a = 15u + rise_a
let open_b = 25u + fall_a
meas tran kick_open_a max kick from=15u to=$&open_a > /dev/null
meas tran kick_open_b max kick from=25u to=$&open_b > /dev/null
let kickback_mv = 1e3*kick_peak
let kickback_open_mv = 1e3*max(kick_open_a, kick_open_b)

* supply current once settled, in precharge and after a decision
meas tran idle_pre avg i(vsupply) from=41u to=44.9u > /dev/null
meas tran idle_eval avg i(vsupply) from=46u to=49.9u > /dev/null
let idle_na = 1e9*max(abs(idle_pre), abs(idle_eval))

* expected level after every strobe
compose expected values 0 1 0 1 0 0 1 1 1 0
let wrong = 0
let index = 0
while index < 10
  let when = index*10u + 9.9u
  meas tran level find v(out) at=$&when > /dev/null
  let got = level gt half
  if abs(got - expected[index]) gt 0.5
    let wrong = wrong + 1
  end
  let index = index + 1
end

let cpu = $cpu_total + $cpu_run
echo "offset_mv = $&const.offset_mv"
echo "decision_ns = $&decision_ns"
echo "kickback_mv = $&kickback_mv"
echo "kickback_open_mv = $&kickback_open_mv"
echo "idle_na = $&idle_na"
echo "wrong_decisions = $&wrong"
echo "cpu_s = $&cpu"
.endc

.end
