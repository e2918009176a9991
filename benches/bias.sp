bias start-up after power-down, six trim dacs at code 32 on the switched supply with their clocks running
.include fixture.sp
.param vcm=0.7 lsb=18.75m wake=30n

* supplies and bench sources
vdd vdd 0 pwl(0 0 2n {vdd})
vbench vbench 0 pwl(0 0 2n {vdd})
vsupply vdd vddbias 0
xreference vbench ibiasm bench_bias
vpin ibiasm ibias 0
xclock vbench clk bench_clock
xtie vbench lo hi bench_tie
vpower power 0 pwl(0 0 2n {vdd} {wake} {vdd} {wake + 30p} 0)
xpower pd power vbench 0 sg13g2_buf_1

* block under test
xbias vddbias 0 ibias pd nbias bias

* the slices' switched supply, as in adc_core
xref vrefp vcmref bench_references
xswitches vbench 0 pd vrefp vddcore vrefcore awake awakeb power

* unit replica
vunit unitdrain 0 0.5
xunit unitdrain nbias 0 0 sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
* one trim unit with its drain at 0.5 V reads the current that nbias sets

* top plates at half an lsb
vtopp sourcep 0 {vcm + lsb/4}
vtopn sourcen 0 {vcm - lsb/4}
rtopp sourcep topp 50
rtopn sourcen topn 50
xplatep topp 0 cap_cmim w=17.84u l=17.84u
xplaten topn 0 cap_cmim w=17.84u l=17.84u

* slices, comparator clocks high through conversion
.subckt bench_slice vdd clk topp topn nbias lo hi
xck ck clk vdd 0 sg13g2_inv_4
xcomparator vdd 0 ck topp topn dp dn dpb dnb xp xn comparator
xtrim vdd 0 nbias ck lo lo lo lo lo hi xp xn trim_dac
xloadp dp 0 cap_cmim w=3.11u l=3.11u
xloadn dn 0 cap_cmim w=3.11u l=3.11u
xloadpb dpb 0 cap_cmim w=2.25u l=2.25u
xloadnb dnb 0 cap_cmim w=2.25u l=2.25u
* the ready cell's and dac predrivers' gates, as in the trim bench
.ends
xs1 vddcore clk topp topn nbias lo hi bench_slice
xs2 vddcore clk topp topn nbias lo hi bench_slice
xs3 vddcore clk topp topn nbias lo hi bench_slice
xs4 vddcore clk topp topn nbias lo hi bench_slice
xs5 vddcore clk topp topn nbias lo hi bench_slice
xs6 vddcore clk topp topn nbias lo hi bench_slice
cwire nbias 0 30f
* about 300 um of nbias wire across the six slices

.tran 20p 250n
.control
save v(vdd) v(nbias) v(ibias) v(pd) i(vsupply) i(vpin) i(vunit) v(xbias.early) v(xbias.timer)
run
wrdata bias_wave.txt v(nbias) v(xbias.early)
let wake = 30n
meas tran nbias_final avg v(nbias) from=245n to=250n
meas tran nbias_wait avg v(nbias) from=65n to=70n
meas tran nbias_at avg v(nbias) from=69.9n to=70n
meas tran path avg i(vpin) from=245n to=250n
meas tran supply avg i(vsupply) from=245n to=250n
meas tran unit avg i(vunit) from=245n to=250n
meas tran pinv avg v(ibias) from=245n to=250n
meas tran supplyv avg v(vdd) from=245n to=250n
meas tran boost_end when v(xbias.early)=0.5 fall=1
let error = 100*abs(nbias_wait - nbias_final)/nbias_final
let error_at = 100*abs(nbias_at - nbias_final)/nbias_final
let path_ua = path*1e6
let supply_ua = supply*1e6
let unit_ua = -unit*1e6
let power_uw = (supply + path)*1e6*supplyv
let boost_ns = (boost_end - wake)*1e9
echo "path_ua = $&path_ua"
echo "settle_error_pct = $&error"
echo "settle_error_at_40ns_pct = $&error_at"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
echo "unit_ua = $&unit_ua"
echo "nbias_v = $&nbias_final"
echo "pin_v = $&pinv"
echo "boost_ns = $&boost_ns"
.endc
.end
