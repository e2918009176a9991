dac bit weights on the converter's own top-plate load
.param vcm=0.7 polarity=1

vdd vdd 0 pwl(0 0 1n {vdd})
xref vrefp vcm bench_references
xdecouple vrefp 0 cap_cmim w=30u l=30u m=6
xtie vdd lo hi bench_tie

* top plates sampled from vcm through the slices' shorting switches until 3 ns
vboost boost_in 0 pwl(0 0 3n 0 3.03n {vdd})
xboost boost boost_in vdd 0 sg13g2_inv_4
vrest rest_in 0 pwl(0 0 3.2n 0 3.23n {vdd})
xrest rest rest_in vdd 0 sg13g2_inv_4

* top-plate load: samplers open, six slices in reset, wire as in adc_core
vinput input 0 {vcm}
rinput input vin 50
xsp vdd 0 hi vin topp openp sampler
xsn vdd 0 hi vin topn openn sampler
xreference vdd ibias bench_bias
xbias vdd 0 ibias lo nbias bias
xs1 vdd 0 lo topp topn vcm boost nbias lo lo lo lo lo hi hi lo hi dp1s dn1s dpb1s dnb1s ck2s dec1s slice
xs2 vdd 0 lo topp topn vcm boost nbias lo lo lo lo lo hi hi lo hi dp2s dn2s dpb2s dnb2s ck3s dec2s slice
xs3 vdd 0 lo topp topn vcm boost nbias lo lo lo lo lo hi hi lo hi dp3s dn3s dpb3s dnb3s ck4s dec3s slice
xs4 vdd 0 lo topp topn vcm boost nbias lo lo lo lo lo hi hi lo hi dp4s dn4s dpb4s dnb4s ck5s dec4s slice
xs5 vdd 0 lo topp topn vcm boost nbias lo lo lo lo lo hi hi lo hi dp5s dn5s dpb5s dnb5s ck6s dec5s slice
xs6 vdd 0 lo topp topn vcm boost nbias lo lo lo lo lo hi hi lo hi dp6s dn6s dpb6s dnb6s dones dec6s slice
cwtp topp 0 25f
cwtn topn 0 25f

* decisions from kit inverters, bit k at 4 + 2 (k-1) ns; polarity 1 raises dp, 0 raises dn
.subckt outputs vdd inp inn dp dn dpb dnb
xdp dp inp vdd 0 sg13g2_inv_2
xdpb dpb dp vdd 0 sg13g2_inv_2
xdn dn inn vdd 0 sg13g2_inv_2
xdnb dnb dn vdd 0 sg13g2_inv_2
.ends
vp1 p1 0 pwl(0 {vdd} 4n {vdd} 4.03n {vdd*(1-polarity)})
vn1 n1 0 pwl(0 {vdd} 4n {vdd} 4.03n {vdd*polarity})
vp2 p2 0 pwl(0 {vdd} 6n {vdd} 6.03n {vdd*(1-polarity)})
vn2 n2 0 pwl(0 {vdd} 6n {vdd} 6.03n {vdd*polarity})
vp3 p3 0 pwl(0 {vdd} 8n {vdd} 8.03n {vdd*(1-polarity)})
vn3 n3 0 pwl(0 {vdd} 8n {vdd} 8.03n {vdd*polarity})
vp4 p4 0 pwl(0 {vdd} 10n {vdd} 10.03n {vdd*(1-polarity)})
vn4 n4 0 pwl(0 {vdd} 10n {vdd} 10.03n {vdd*polarity})
vp5 p5 0 pwl(0 {vdd} 12n {vdd} 12.03n {vdd*(1-polarity)})
vn5 n5 0 pwl(0 {vdd} 12n {vdd} 12.03n {vdd*polarity})
xo1 vdd p1 n1 dp1 dn1 dpb1 dnb1 outputs
xo2 vdd p2 n2 dp2 dn2 dpb2 dnb2 outputs
xo3 vdd p3 n3 dp3 dn3 dpb3 dnb3 outputs
xo4 vdd p4 n4 dp4 dn4 dpb4 dnb4 outputs
xo5 vdd p5 n5 dp5 dn5 dpb5 dnb5 outputs

xdac vdd vrefp 0 rest topp topn dp1 dp2 dp3 dp4 dp5 dn1 dn2 dn3 dn4 dn5
+ dpb1 dpb2 dpb3 dpb4 dpb5 dnb1 dnb2 dnb3 dnb4 dnb5 lo settled dac

.control
set wr_singlescale
set wr_vecnames
save topp topn
echo polarity bit before after > weights.txt
foreach polarity 1 0
  alterparam polarity = $polarity
  reset
  tran 10p 14n uic
  let vd = v(topp) - v(topn)
  let k = 1
  foreach bit 1 2 3 4 5
    let before = 3.95e-9 + 2e-9 * (k - 1)
    let after = before + 2e-9
    meas tran v_before find vd at=$&before
    meas tran v_after find vd at=$&after
    echo $polarity $bit $&v_before $&v_after >> weights.txt
    let k = k + 1
  end
  destroy all
end
.endc
.end
