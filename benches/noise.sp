dark output noise, an estimate from .noise of the reset and autozero phase
.option gmin=1e-15 chgtol=1e-16

* noise analyses need an input source, this one drives nothing
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k noisy=0

* photocurrents
ipd pd 0 0
ipd_ref pd_ref 0 1n

* code 32 and an idle comparator, no logic
rcode5 vdd code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
rcmp_clk 0 cmp_clk 1k

* main pixel selected in reset, amplifier autozeroed and on the line
vrst rst_b_source 0 0
vsel sel_source 0 {vdd}
vaz az_source 0 {vdd}
vsmp smp_source 0 {vdd}
vref_rst ref_rst_b_source 0 0
vref_sel ref_sel_source 0 0

.include spice/column.spice
.include benches/fixture.inc

.control
set num_threads=1
op

* reset kT/C left on fd when the reset switch opens
noise v(pd) vnoise_input dec 20 1k 10g
setplot noise2
let fd_reset = onoise_total
setplot const

* column noise across C1 when autozero opens
noise v(xcolumn.xamplifier.c1l, xcolumn.xamplifier.sum) vnoise_input dec 20 1k 10g
setplot noise4
let autozero = onoise_total
setplot const

* column noise frozen on C1 at the signal sample
noise v(xcolumn.col) vnoise_input dec 20 1k 10g
setplot noise6
let column = onoise_total
setplot const

* vcm reaches out with a gain of 2 because the offset is stored against it
noise v(xcolumn.vcm) vnoise_input dec 20 1k 10g
setplot noise8
let vcm = onoise_total
setplot const

let fd_reset_uv = 1e6*noise2.fd_reset
let autozero_uv = 1e6*noise4.autozero
let column_uv = 1e6*noise6.column
let vcm_term_uv = 2e6*noise8.vcm
let output_uv = sqrt(fd_reset_uv^2 + autozero_uv^2 + column_uv^2 + vcm_term_uv^2)
echo "fd_reset_uv = $&fd_reset_uv"
echo "autozero_uv = $&autozero_uv"
echo "column_uv = $&column_uv"
echo "vcm_term_uv = $&vcm_term_uv"
echo "output_uv = $&output_uv"
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
