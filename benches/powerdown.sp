power-down current, adc_core with pd high and the clock running
.include fixture.sp
.include ../circuits/slice.sp
.include ../circuits/adc_core.sp
.param vcm=0.7

* supplies and bench sources
vdd vdd 0 pwl(0 0 2n {vdd})
vbench vbench 0 pwl(0 0 2n {vdd})
xref vrefp vcm bench_references
xbias vbench ibiasm bench_bias
vib ibiasm ibias 0
xclk vbench clk bench_clock
xtie vbench lo hi bench_tie
xpd pd hi vbench 0 sg13g2_buf_1

* input at mid-scale
rsp vcm vinp 50
rsn vcm vinn 50

xadc vdd 0 vrefp vcm ibias vinp vinn clk pd lo lo
+ lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi
+ d0 d1 d2 d3 d4 d5 adc_core

.tran 50p 60n uic
.control
save v(vdd) v(vrefp) v(ibias) i(vdd) i(vib) i(v.xref.vref)
run
meas tran ivdd avg i(vdd) from=40n to=60n
meas tran ivref avg i(v.xref.vref) from=40n to=60n
meas tran iibias avg i(vib) from=40n to=60n
meas tran vibias avg v(ibias) from=40n to=60n
let toggling = (-ivdd - ivref + iibias)*1e6
echo "current_ua = $&toggling"
echo "ibias_pin_v = $&vibias"
set first = $&toggling

* again with the clock held low
alterparam clkon = 0
reset
run
meas tran ivdd avg i(vdd) from=40n to=60n
meas tran ivref avg i(v.xref.vref) from=40n to=60n
meas tran iibias avg i(vib) from=40n to=60n
let held = (-ivdd - ivref + iibias)*1e6
let difference = $first - held
echo "current_held_ua = $&held"
echo "toggle_difference_ua = $&difference"
.endc
.end
