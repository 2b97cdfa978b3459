settled reference output for every dac code
.option gmin=1e-15 chgtol=1e-16

* photocurrents
ipd pd 0 0
ipd_ref pd_ref 0 1n

* reference selected and integrating, main pixel in reset, amplifier off the line
vref_rst ref_rst_b_source 0 {vdd}
vref_sel ref_sel_source 0 {vdd}
vrst rst_b_source 0 0
vsel sel_source 0 0
vaz az_source 0 0
vsmp smp_source 0 0
rcmp_clk 0 cmp_clk 1k

* code bits, set one by one in the sweep
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0

.include spice/column.spice
.include benches/fixture.inc

.control
set num_threads=1
let supply = @vdd[dc]
let code = 0
while code < 64
  let remainder = code
  let bit = 0
  while bit < 6
    let level = supply*(remainder - 2*floor(remainder/2))
    alter vcode$&bit dc=$&level
    let remainder = floor(remainder/2)
    let bit = bit + 1
  end
  op
  let settled = v(xcolumn.col)
  let buffered = v(xcolumn.vref)
  let tap = v(xcolumn.tap)
  echo "settled $&code $&settled $&buffered $&tap"
  let code = code + 1
end
.endc
.end
