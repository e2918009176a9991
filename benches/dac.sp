dac steps: settling of every bit, top-plate common mode, next clocks, return to rest, hold
.include fixture.sp
.include ../circuits/dac.sp
.include ../circuits/ready.sp
.param vcm=0.7 hold_level=0

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
xref vrefp vcm bench_references
xdecouple vrefp 0 cap_cmim w=30u l=30u m=6
vhold hold_in 0 pwl(0 {vdd-hold_level*vdd} 7.6n {vdd-hold_level*vdd} 7.63n 0)
xhold hold hold_in vdd 0 sg13g2_inv_1

* top plates sampled from vcm until 3 ns
vsample sample_in 0 pwl(0 {vdd} 3n {vdd} 3.03n 0)
xsample sample sample_in vdd 0 sg13g2_inv_1
xsampleb sampleb sample vdd 0 sg13g2_inv_1
xswp_n topp sampleb vcm 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xswp_p topp sample vcm vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xswn_n topn sampleb vcm 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xswn_p topn sample vcm vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* the rest of each top plate: comparator inputs, samplers, shorting switches, the
* slices' kick compensation and wire
ctopp topp 0 295f
ctopn topn 0 295f
* 295 fF gives bit 1 the 16.0 lsb step that the whole converter shows at slow_cold, so
* the plate drivers see the top plate of 96 cu that they drive in conversion

* comparator outputs from kit inverters, decision k at 3.5 + 0.8 (k-1) ns and back to
* rest at 8 ns, 0.4 ns after hold and rst rise as in track; bits 1, 3 and 5 decide 1,
* bits 2 and 4 decide 0; dpb follows dp through an inverter, as in the comparator
.subckt outputs vdd fall high dp dn dpb dnb
xdp dp fall vdd 0 sg13g2_inv_2
xdpb dpb dp vdd 0 sg13g2_inv_2
xdn dn high vdd 0 sg13g2_inv_2
xdnb dnb dn vdd 0 sg13g2_inv_2
cdp dp 0 8f
cdn dn 0 8f
cdpb dpb 0 2f
cdnb dnb 0 2f
.ends
vlow low 0 0
vhigh high 0 {vdd}
vf1 f1 0 pwl(0 {vdd} 3.5n {vdd} 3.53n 0 8n 0 8.03n {vdd})
vf2 f2 0 pwl(0 {vdd} 4.3n {vdd} 4.33n 0 8n 0 8.03n {vdd})
vf3 f3 0 pwl(0 {vdd} 5.1n {vdd} 5.13n 0 8n 0 8.03n {vdd})
vf4 f4 0 pwl(0 {vdd} 5.9n {vdd} 5.93n 0 8n 0 8.03n {vdd})
vf5 f5 0 pwl(0 {vdd} 6.7n {vdd} 6.73n 0 8n 0 8.03n {vdd})
xo1 vdd f1 high dp1 dn1 dpb1 dnb1 outputs
xo2 vdd f2 high dn2 dp2 dnb2 dpb2 outputs
xo3 vdd f3 high dp3 dn3 dpb3 dnb3 outputs
xo4 vdd f4 high dn4 dp4 dnb4 dpb4 outputs
xo5 vdd f5 high dp5 dn5 dpb5 dnb5 outputs

xdac vdd vrefp 0 hold topp topn dp1 dp2 dp3 dp4 dp5 dn1 dn2 dn3 dn4 dn5
+ dpb1 dpb2 dpb3 dpb4 dpb5 dnb1 dnb2 dnb3 dnb4 dnb5 decided1 settled dac

* ready cells on the same outputs; only the first waits for the replica
vrst rst_in 0 pwl(0 0 3n 0 3.03n {vdd} 7.6n {vdd} 7.63n 0)
xrst rst rst_in vdd 0 sg13g2_inv_4
xr1 vdd 0 dp1 dn1 dpb1 dnb1 rst low settled low ck2 decided1 ready
xr2 vdd 0 dp2 dn2 dpb2 dnb2 rst low vdd low ck3 decided2 ready
xr3 vdd 0 dp3 dn3 dpb3 dnb3 rst low vdd low ck4 decided3 ready
xr4 vdd 0 dp4 dn4 dpb4 dnb4 rst low vdd low ck5 decided4 ready
xr5 vdd 0 dp5 dn5 dpb5 dnb5 rst low vdd low ck6 decided5 ready
.subckt clock_load vdd ck
cload ck 0 31f
xcapture capture low ck vdd 0 sg13g2_nor2b_1
vlow low 0 0
xnext vdd 0 low low vdd vdd low vdd vdd ck next decided ready
.ends
xl2 vdd ck2 clock_load
xl3 vdd ck3 clock_load
xl4 vdd ck4 clock_load
xl5 vdd ck5 clock_load
xl6 vdd ck6 clock_load

.tran 1p 9.1n
.control
save half topp topn vrefp dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 dp5 dn5 ck2 ck3 ck4 ck5 ck6
run
let h = v(half)[0]
let vd = v(topp) - v(topn)
let cm = (v(topp) + v(topn))/2
let lsb = 18.75e-3
let band = 0.1*lsb
let k = 1
foreach bit 1 2 3 4 5
  let tstart = 3.5e-9 + 0.8e-9*(k-1)
  let tend = tstart + 0.78e-9
  if k % 2 = 1
    meas tran t_dec when v(dp$bit)=$&h rise=1
  else
    meas tran t_dec when v(dn$bit)=$&h rise=1
  end
  meas tran v_final find vd at=$&tend
  meas tran v_before find vd at=$&tstart
  meas tran cm_before find cm at=$&tstart
  let err = abs(vd - v_final)
  meas tran t_settle when err=$&band cross=last from=$&tstart to=$&tend
  meas tran cm_max max cm from=$&tstart to=$&tend
  meas tran cm_min min cm from=$&tstart to=$&tend
  let kk = k + 1
  meas tran t_ck when v(ck$&kk)=$&h rise=1
  let settle = (t_settle - t_dec)*1e9
  let step = (v_final - v_before)/lsb
  let excursion = maximum(abs(cm_max - cm_before), abs(cm_min - cm_before))*1e3
  let ready = (t_ck - t_dec)*1e9
  let margin = (t_ck - t_settle)*1e9
  meas tran v_clock find vd at=t_ck
  let residue = abs(v_clock - v_final)/lsb
  echo "settle_ns_bit$bit = $&settle"
  echo "step_lsb_bit$bit = $&step"
  echo "cm_excursion_mv_bit$bit = $&excursion"
  echo "ready_ns_bit$bit = $&ready"
  echo "clock_after_settle_ns_bit$bit = $&margin"
  echo "error_at_clock_lsb_bit$bit = $&residue"
  let k = k + 1
end

* back to rest: hold and rst rise at 7.6 ns, and once every bottom plate is back the
* top plates return to their samples
meas tran v_sampled find vd at=3.4e-9
meas tran v_end find vd at=9.1e-9
let rest_gap = abs(vd - v_sampled)
meas tran t_rest when rest_gap=$&band cross=last from=7.6e-9 to=9.1e-9
let rest = (t_rest - 7.6e-9)*1e9
let rest_error = abs(v_end - v_sampled)/lsb
echo "rest_ns = $&rest"
echo "rest_error_lsb = $&rest_error"

* hold high: every bottom plate must stay at rest while the comparators decide
alterparam hold_level=1
reset
run
let vd = v(topp) - v(topn)
meas tran hold_before find vd at=3.4e-9
meas tran hold_max max vd from=3.4e-9 to=7.5e-9
meas tran hold_min min vd from=3.4e-9 to=7.5e-9
let hold_error = maximum(abs(hold_max - hold_before), abs(hold_min - hold_before))*1e3
echo "hold_error_mv = $&hold_error"
.endc
.end
