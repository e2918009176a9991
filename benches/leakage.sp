power-down current of each block, adc_core's connections with a supply meter on every block
.include fixture.sp
.include ../circuits/slice.sp
.param vcm=0.7

* supplies and bench sources
vdd vdd 0 pwl(0 0 2n {vdd})
vbench vbench 0 pwl(0 0 2n {vdd})
xref vrefsource vcm bench_references
xbias vbench ibiasm bench_bias
vpin ibiasm ibias 0
xclk vbench clk bench_clock
xtie vbench lo hi bench_tie
xpd pd hi vbench 0 sg13g2_buf_1
rsp vcm vinp 50
rsn vcm vinn 50

* supply meters, the power block and the bias on vdd and the rest on the switched supply
vmpower vdd vddpower 0
vmbias vdd vddbias 0
vmvrefp vrefsource vrefpin 0
vmclockgen vddcore vddclockgen 0
vmkit vddcore vddkit 0
vmsamplerp vddcore vddsamplerp 0
vmsamplern vddcore vddsamplern 0
vmcaldrive vddcore vddcaldrive 0
vmdac vddcore vdddac 0
vmslice1 vddcore vddslice1 0
vmslice2 vddcore vddslice2 0
vmslice3 vddcore vddslice3 0
vmslice4 vddcore vddslice4 0
vmslice5 vddcore vddslice5 0
vmslice6 vddcore vddslice6 0
vmcapture vddcore vddcapture 0

* power switches and power-on reset
xpower vddpower 0 pd vrefpin vddcore vrefcore awake awakeb power

* adc_core in power-down, cal, hold and every trim low as the sequencer leaves them
xclock vddclockgen 0 clk pd lo openp openn lowc openc ck ckn blocked shold caltrack ck1 rst clockgen
xsp vddsamplerp 0 shold vinp topp openp sampler
xsn vddsamplern 0 shold vinn topn openn sampler
xcd vddcaldrive 0 caltrack ckn blocked vcm boost lowc openc caldrive
xhd holdd lo vddkit 0 sg13g2_buf_4
xdac vdddac vrefcore 0 holdd topp topn dp1 dp2 dp3 dp4 dp5 dn1 dn2 dn3 dn4 dn5
+ dpb1 dpb2 dpb3 dpb4 dpb5 dnb1 dnb2 dnb3 dnb4 dnb5 decided1 settled dac
xblock vddbias 0 ibias pd nbias bias
xs1 vddslice1 0 ck1 topp topn vcm boost nbias lo lo lo lo lo lo rst holdd settled
+ dp1 dn1 dpb1 dnb1 ck2 decided1 slice
xs2 vddslice2 0 ck2 topp topn vcm boost nbias lo lo lo lo lo lo rst holdd vddslice2
+ dp2 dn2 dpb2 dnb2 ck3 decided2 slice
xs3 vddslice3 0 ck3 topp topn vcm boost nbias lo lo lo lo lo lo rst holdd vddslice3
+ dp3 dn3 dpb3 dnb3 ck4 decided3 slice
xs4 vddslice4 0 ck4 topp topn vcm boost nbias lo lo lo lo lo lo rst holdd vddslice4
+ dp4 dn4 dpb4 dnb4 ck5 decided4 slice
xs5 vddslice5 0 ck5 topp topn vcm boost nbias lo lo lo lo lo lo rst holdd vddslice5
+ dp5 dn5 dpb5 dnb5 ck6 decided5 slice
xs6 vddslice6 0 ck6 topp topn vcm boost nbias lo lo lo lo lo lo rst holdd vddslice6
+ dp6 dn6 dpb6 dnb6 done decided6 slice
xcapture vddcapture 0 ck rst holdd awake ck1 ck2 ck3 ck4 ck5 ck6 dn1 dn2 dn3 dn4 dn5 dn6
+ dout0 dout1 dout2 dout3 dout4 dout5 capture
* slices 2 to 6 take vdd on their settled input as in adc_core, here from their own meter

* decoupling and estimated wire loads of adc_core
xdr vrefcore 0 cap_cmim w=30u l=30u m=6
xdc vcm 0 cap_cmim w=30u l=30u m=2
cwtp topp 0 25f
cwtn topn 0 25f
cwck1 ck1 0 6f
cwck2 ck2 0 6f
cwck3 ck3 0 6f
cwck4 ck4 0 6f
cwck5 ck5 0 6f
cwck6 ck6 0 6f
cwrst rst 0 15f
cwck ck 0 10f
cwhold shold 0 10f
cwb boost 0 8f

.tran 50p 60n uic
.control
save v(vdd) v(vddcore) v(ibias) i(vpin) i(vmpower) i(vmclockgen) i(vmkit) i(vmsamplerp) i(vmsamplern) i(vmcaldrive)
+ i(vmdac) i(vmvrefp) i(vmbias) i(vmslice1) i(vmslice2) i(vmslice3) i(vmslice4) i(vmslice5)
+ i(vmslice6) i(vmcapture)
run
meas tran power avg i(vmpower) from=40n to=60n
meas tran core avg v(vddcore) from=40n to=60n
meas tran clockgen avg i(vmclockgen) from=40n to=60n
meas tran kit avg i(vmkit) from=40n to=60n
meas tran samplerp avg i(vmsamplerp) from=40n to=60n
meas tran samplern avg i(vmsamplern) from=40n to=60n
meas tran caldrive avg i(vmcaldrive) from=40n to=60n
meas tran dac avg i(vmdac) from=40n to=60n
meas tran vrefp avg i(vmvrefp) from=40n to=60n
meas tran bias avg i(vmbias) from=40n to=60n
meas tran pin avg i(vpin) from=40n to=60n
meas tran pinv avg v(ibias) from=40n to=60n
meas tran slice1 avg i(vmslice1) from=40n to=60n
meas tran slice2 avg i(vmslice2) from=40n to=60n
meas tran slice3 avg i(vmslice3) from=40n to=60n
meas tran slice4 avg i(vmslice4) from=40n to=60n
meas tran slice5 avg i(vmslice5) from=40n to=60n
meas tran slice6 avg i(vmslice6) from=40n to=60n
meas tran capture avg i(vmcapture) from=40n to=60n
let power_ua = power*1e6
let clockgen_ua = clockgen*1e6
let kit_cells_ua = kit*1e6
let sampler_p_ua = samplerp*1e6
let sampler_n_ua = samplern*1e6
let caldrive_ua = caldrive*1e6
let dac_vdd_ua = dac*1e6
let dac_vrefp_ua = vrefp*1e6
let bias_vdd_ua = bias*1e6
let ibias_pin_ua = pin*1e6
let slices_ua = (slice1 + slice2 + slice3 + slice4 + slice5 + slice6)*1e6
let slice_max_ua = 1e6*max(max(max(slice1, slice2), max(slice3, slice4)), max(slice5, slice6))
let capture_ua = capture*1e6
let core_ua = clockgen_ua + kit_cells_ua + sampler_p_ua + sampler_n_ua + caldrive_ua + dac_vdd_ua + slices_ua + capture_ua
let vdd_ua = power_ua + bias_vdd_ua
let total_ua = vdd_ua + dac_vrefp_ua + ibias_pin_ua
echo "power_ua = $&power_ua"
echo "core_v = $&core"
echo "core_ua = $&core_ua"
echo "clockgen_ua = $&clockgen_ua"
echo "kit_cells_ua = $&kit_cells_ua"
echo "sampler_p_ua = $&sampler_p_ua"
echo "sampler_n_ua = $&sampler_n_ua"
echo "caldrive_ua = $&caldrive_ua"
echo "dac_vdd_ua = $&dac_vdd_ua"
echo "dac_vrefp_ua = $&dac_vrefp_ua"
echo "bias_vdd_ua = $&bias_vdd_ua"
echo "ibias_pin_ua = $&ibias_pin_ua"
echo "ibias_pin_v = $&pinv"
echo "slices_ua = $&slices_ua"
echo "slice_max_ua = $&slice_max_ua"
echo "capture_ua = $&capture_ua"
echo "vdd_ua = $&vdd_ua"
echo "total_ua = $&total_ua"
.endc
.end
