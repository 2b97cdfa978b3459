dac code sweep testbench

.option gmin=1e-15 chgtol=1e-16 method=gear

vsupply vdd 0 {vdd}

* code bits from the logic, through 1 kOhm with 5 ns edges
vcode0 drive0 0 pwl(
+ 0 {0*vdd} 5u {0*vdd} 5.005u {1*vdd} 10u {1*vdd} 10.005u {0*vdd} 15u {0*vdd} 15.005u {1*vdd}
+ 20u {1*vdd} 20.005u {0*vdd} 25u {0*vdd} 25.005u {1*vdd} 30u {1*vdd} 30.005u {0*vdd} 35u {0*vdd} 35.005u {1*vdd}
+ 40u {1*vdd} 40.005u {0*vdd} 45u {0*vdd} 45.005u {1*vdd} 50u {1*vdd} 50.005u {0*vdd} 55u {0*vdd} 55.005u {1*vdd}
+ 60u {1*vdd} 60.005u {0*vdd} 65u {0*vdd} 65.005u {1*vdd} 70u {1*vdd} 70.005u {0*vdd} 75u {0*vdd} 75.005u {1*vdd}
+ 80u {1*vdd} 80.005u {0*vdd} 85u {0*vdd} 85.005u {1*vdd} 90u {1*vdd} 90.005u {0*vdd} 95u {0*vdd} 95.005u {1*vdd}
+ 100u {1*vdd} 100.005u {0*vdd} 105u {0*vdd} 105.005u {1*vdd} 110u {1*vdd} 110.005u {0*vdd} 115u {0*vdd} 115.005u {1*vdd}
+ 120u {1*vdd} 120.005u {0*vdd} 125u {0*vdd} 125.005u {1*vdd} 130u {1*vdd} 130.005u {0*vdd} 135u {0*vdd} 135.005u {1*vdd}
+ 140u {1*vdd} 140.005u {0*vdd} 145u {0*vdd} 145.005u {1*vdd} 150u {1*vdd} 150.005u {0*vdd} 155u {0*vdd} 155.005u {1*vdd}
+ 160u {1*vdd} 160.005u {0*vdd} 165u {0*vdd} 165.005u {1*vdd} 170u {1*vdd} 170.005u {0*vdd} 175u {0*vdd} 175.005u {1*vdd}
+ 180u {1*vdd} 180.005u {0*vdd} 185u {0*vdd} 185.005u {1*vdd} 190u {1*vdd} 190.005u {0*vdd} 195u {0*vdd} 195.005u {1*vdd}
+ 200u {1*vdd} 200.005u {0*vdd} 205u {0*vdd} 205.005u {1*vdd} 210u {1*vdd} 210.005u {0*vdd} 215u {0*vdd} 215.005u {1*vdd}
+ 220u {1*vdd} 220.005u {0*vdd} 225u {0*vdd} 225.005u {1*vdd} 230u {1*vdd} 230.005u {0*vdd} 235u {0*vdd} 235.005u {1*vdd}
+ 240u {1*vdd} 240.005u {0*vdd} 245u {0*vdd} 245.005u {1*vdd} 250u {1*vdd} 250.005u {0*vdd} 255u {0*vdd} 255.005u {1*vdd}
+ 260u {1*vdd} 260.005u {0*vdd} 265u {0*vdd} 265.005u {1*vdd} 270u {1*vdd} 270.005u {0*vdd} 275u {0*vdd} 275.005u {1*vdd}
+ 280u {1*vdd} 280.005u {0*vdd} 285u {0*vdd} 285.005u {1*vdd} 290u {1*vdd} 290.005u {0*vdd} 295u {0*vdd} 295.005u {1*vdd}
+ 300u {1*vdd} 300.005u {0*vdd} 305u {0*vdd} 305.005u {1*vdd} 310u {1*vdd} 310.005u {0*vdd} 315u {0*vdd} 315.005u {1*vdd}
+ 320u {1*vdd} 320.005u {0*vdd} 330u {0*vdd} 330.005u {1*vdd} 340u {1*vdd} 340.005u {0*vdd} 350u {0*vdd} 350.005u {1*vdd}
+ 360u {1*vdd} 360.005u {0*vdd})
rcode0 drive0 code0 1k
vcode1 drive1 0 pwl(
+ 0 {0*vdd} 10u {0*vdd} 10.005u {1*vdd} 20u {1*vdd} 20.005u {0*vdd} 30u {0*vdd} 30.005u {1*vdd}
+ 40u {1*vdd} 40.005u {0*vdd} 50u {0*vdd} 50.005u {1*vdd} 60u {1*vdd} 60.005u {0*vdd} 70u {0*vdd} 70.005u {1*vdd}
+ 80u {1*vdd} 80.005u {0*vdd} 90u {0*vdd} 90.005u {1*vdd} 100u {1*vdd} 100.005u {0*vdd} 110u {0*vdd} 110.005u {1*vdd}
+ 120u {1*vdd} 120.005u {0*vdd} 130u {0*vdd} 130.005u {1*vdd} 140u {1*vdd} 140.005u {0*vdd} 150u {0*vdd} 150.005u {1*vdd}
+ 160u {1*vdd} 160.005u {0*vdd} 170u {0*vdd} 170.005u {1*vdd} 180u {1*vdd} 180.005u {0*vdd} 190u {0*vdd} 190.005u {1*vdd}
+ 200u {1*vdd} 200.005u {0*vdd} 210u {0*vdd} 210.005u {1*vdd} 220u {1*vdd} 220.005u {0*vdd} 230u {0*vdd} 230.005u {1*vdd}
+ 240u {1*vdd} 240.005u {0*vdd} 250u {0*vdd} 250.005u {1*vdd} 260u {1*vdd} 260.005u {0*vdd} 270u {0*vdd} 270.005u {1*vdd}
+ 280u {1*vdd} 280.005u {0*vdd} 290u {0*vdd} 290.005u {1*vdd} 300u {1*vdd} 300.005u {0*vdd} 310u {0*vdd} 310.005u {1*vdd}
+ 320u {1*vdd} 320.005u {0*vdd} 330u {0*vdd} 330.005u {1*vdd} 340u {1*vdd} 340.005u {0*vdd} 350u {0*vdd} 350.005u {1*vdd}
+ 360u {1*vdd} 360.005u {0*vdd})
rcode1 drive1 code1 1k
vcode2 drive2 0 pwl(
+ 0 {0*vdd} 20u {0*vdd} 20.005u {1*vdd} 40u {1*vdd} 40.005u {0*vdd} 60u {0*vdd} 60.005u {1*vdd}
+ 80u {1*vdd} 80.005u {0*vdd} 100u {0*vdd} 100.005u {1*vdd} 120u {1*vdd} 120.005u {0*vdd} 140u {0*vdd} 140.005u {1*vdd}
+ 160u {1*vdd} 160.005u {0*vdd} 180u {0*vdd} 180.005u {1*vdd} 200u {1*vdd} 200.005u {0*vdd} 220u {0*vdd} 220.005u {1*vdd}
+ 240u {1*vdd} 240.005u {0*vdd} 260u {0*vdd} 260.005u {1*vdd} 280u {1*vdd} 280.005u {0*vdd} 300u {0*vdd} 300.005u {1*vdd}
+ 320u {1*vdd} 320.005u {0*vdd} 330u {0*vdd} 330.005u {1*vdd} 340u {1*vdd} 340.005u {0*vdd} 350u {0*vdd} 350.005u {1*vdd}
+ 360u {1*vdd} 360.005u {0*vdd})
rcode2 drive2 code2 1k
vcode3 drive3 0 pwl(
+ 0 {0*vdd} 40u {0*vdd} 40.005u {1*vdd} 80u {1*vdd} 80.005u {0*vdd} 120u {0*vdd} 120.005u {1*vdd}
+ 160u {1*vdd} 160.005u {0*vdd} 200u {0*vdd} 200.005u {1*vdd} 240u {1*vdd} 240.005u {0*vdd} 280u {0*vdd} 280.005u {1*vdd}
+ 320u {1*vdd} 320.005u {0*vdd} 330u {0*vdd} 330.005u {1*vdd} 340u {1*vdd} 340.005u {0*vdd} 350u {0*vdd} 350.005u {1*vdd}
+ 360u {1*vdd} 360.005u {0*vdd})
rcode3 drive3 code3 1k
vcode4 drive4 0 pwl(
+ 0 {0*vdd} 80u {0*vdd} 80.005u {1*vdd} 160u {1*vdd} 160.005u {0*vdd} 240u {0*vdd} 240.005u {1*vdd}
+ 320u {1*vdd} 320.005u {0*vdd} 330u {0*vdd} 330.005u {1*vdd} 340u {1*vdd} 340.005u {0*vdd} 350u {0*vdd} 350.005u {1*vdd}
+ 360u {1*vdd} 360.005u {0*vdd})
rcode4 drive4 code4 1k
vcode5 drive5 0 pwl(
+ 0 {0*vdd} 160u {0*vdd} 160.005u {1*vdd} 320u {1*vdd} 320.005u {0*vdd} 330u {0*vdd} 330.005u {1*vdd}
+ 350u {1*vdd} 350.005u {0*vdd} 360u {0*vdd} 360.005u {1*vdd})
rcode5 drive5 code5 1k

xdut vdd 0 code0 code1 code2 code3 code4 code5 vref vcm dac

.control
set num_threads=1
save v(vref) v(vcm) i(vsupply)
tran 100n 385u
rusage time > cpu_time.txt
set cpu_run = `cut -c32- cpu_time.txt`

* settled level of every code
let level = vector(64)
let code = 0
while code < 64
  let when = code*5u + 4.9u
  meas tran sample find v(vref) at=$&when > /dev/null
  let level[code] = sample
  let code = code + 1
end
let vref_code0 = level[0]
let vref_code63 = level[63]
let lsb = (level[63] - level[0])/63
let lsb_mv = 1e3*lsb
let dnl = abs((level[1,63] - level[0,62])/lsb - 1)
let inl = abs((level - level[0])/lsb - vector(64))
let dnl_max_lsb = vecmax(dnl)
let inl_max_lsb = vecmax(inl)

* settling to 1 mV after the big steps
let settle = vector(5)
compose edges values 320u 330u 340u 350u 360u
let index = 0
while index < 5
  let start = edges[index]
  let stop = start + 9.9u
  meas tran final find v(vref) at=$&stop > /dev/null
  let error = abs(v(vref) - final)
  meas tran last_out when error=1m cross=last from=$&start to=$&stop > /dev/null
  let settle[index] = last_out - start
  let index = index + 1
end
let settle_us = 1e6*vecmax(settle)

meas tran vcm_level find v(vcm) at=384.9u > /dev/null
meas tran supply_current avg i(vsupply) from=300u to=304.9u > /dev/null
let current_ua = -1e6*supply_current
let cpu = $cpu_run

echo "vref_code0 = $&vref_code0"
echo "vref_code63 = $&vref_code63"
echo "lsb_mv = $&lsb_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "settle_us = $&settle_us"
echo "vcm = $&vcm_level"
echo "current_ua = $&current_ua"
echo "cpu_s = $&cpu"
.endc

.end
