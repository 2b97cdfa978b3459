* diglux pixel column
.subckt column vdd vss ibias vtarget pd pd_ref rst_b sel ref_rst_b ref_sel az smp
+ code0 code1 code2 code3 code4 code5 cmp_clk cmp_out out

* pixels and their row drivers
* the feedback gate of each pixel is a port of its own and is tied to that pixel's follower here
xpixel vdd vss vref pd col reset_gate select_gate pixel_out pixel_out compensation pixel
xpixel_driver vdd vss rst_b sel reset_gate select_gate compensation row_driver
xreference vdd vss vref pd_ref col ref_reset_gate ref_select_gate reference_out reference_out ref_compensation pixel
xreference_driver vdd vss ref_rst_b ref_sel ref_reset_gate ref_select_gate ref_compensation row_driver

* bias and read chain
xbias vdd vss ibias col ota_bias buffer_bias comparator_bias column_bias
xamplifier vdd vss col vcm out az smp ota_bias cds_amp
xcomparator vdd vss col vtarget cmp_clk cmp_out comparator_bias comparator
xdac vdd vss code0 code1 code2 code3 code4 code5 tap vcm dac

* vref for both pixels, buffered from the string's tap
xbuffer vdd vss tap vref buffer_bias vref_buffer

* estimated wire loads of the column line and of vref
cwire_col col vss 100f
cwire_vref vref vss 50f
.ends column
