start of conversion: clockgen, both samplers, calibration driver and the twelve shorting switches
.param vcm=0.7 period=5n
.csparam supply={vdd}

vsupply vdd 0 pwl(0 0 1n {vdd})

* clock, pd and cal from kit buffers
* pd is released during the second conversion phase, cal rises during the fifth
vclock clock_in 0 pulse(0 {vdd} 2.5n 30p 30p 1.47n {period})
xclock clk clock_in vdd 0 sg13g2_buf_16
* buf_16, since the pin carries about 80 fF and buf_4 gave 140 ps edges at slow_cold
vpd pd_in 0 pwl(0 {vdd} 10.5n {vdd} 10.53n 0)
xpd pd pd_in vdd 0 sg13g2_buf_1
vcal cal_in 0 pwl(0 0 25.5n 0 25.53n {vdd})
xcal cal cal_in vdd 0 sg13g2_buf_1

* common mode through 100 ohm onto the macro's 2.7 pF
vcms cmsrc 0 {vcm}
rcm cmsrc vcm 100
xdc vcm 0 cap_cmim w=30u l=30u m=2

* inputs at both ends of the range through 50 ohm, swapped in every conversion phase
vinps inps 0 pulse({vcm+0.3} {vcm-0.3} 5.5n 30p 30p {period-60p} {2*period})
vinns inns 0 pulse({vcm-0.3} {vcm+0.3} 5.5n 30p 30p {period-60p} {2*period})
rsp inps vinp 50
rsn inns vinn 50

xclockgen vdd 0 clk pd cal openp openn lowc openc ck ckn blocked hold caltrack ck1 rst clockgen
xsp vdd 0 hold vinp topp openp sampler
xsn vdd 0 hold vinn topn openn sampler
xcd vdd 0 caltrack ckn blocked vcm boost lowc openc caldrive

* shorting switches of the six slices
xshp1 topp boost vcm 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xshp2 topp boost vcm 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xshp3 topp boost vcm 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xshp4 topp boost vcm 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xshp5 topp boost vcm 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xshp6 topp boost vcm 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xshn1 topn boost vcm 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xshn2 topn boost vcm 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xshn3 topn boost vcm 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xshn4 topn boost vcm 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xshn5 topn boost vcm 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xshn6 topn boost vcm 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
cwboost boost 0 8f

* top plates, 62 dac units, the kick compensation and 25 fF of wire a side
* slice 1's compensation sits on ck1, the other five on clocks that rest low
xdacp topp 0 cap_cmim w=2.27u l=2.27u m=62
xdacn topn 0 cap_cmim w=2.27u l=2.27u m=62
xliftp topp ck1 cap_cmim w=3.21u l=3.21u
xliftn topn ck1 cap_cmim w=3.21u l=3.21u
xrestp topp 0 cap_cmim w=3.21u l=3.21u m=5
xrestn topn 0 cap_cmim w=3.21u l=3.21u m=5
cwtp topp 0 25f
cwtn topn 0 25f

* ck1: comparator 1 clock 25 fF and the two compensation capacitors above, about 57 fF,
* then its capture gate, the next ready cell and 6 fF of wire
xtie lo vdd 0 sg13g2_tielo
xcapture bit lo ck1 vdd 0 sg13g2_nor2b_1
ccomparator ck1 0 25f
cready ck1 0 3f
cwck1 ck1 0 6f

* rst: six ready cells and 15 fF of wire
crst rst 0 33f

* code register clock
xr1 q1 qn1 ck bit vdd vdd 0 sg13g2_dfrbp_1
xr2 q2 qn2 ck bit vdd vdd 0 sg13g2_dfrbp_1
xr3 q3 qn3 ck bit vdd vdd 0 sg13g2_dfrbp_1
xr4 q4 qn4 ck bit vdd vdd 0 sg13g2_dfrbp_1
xr5 q5 qn5 ck bit vdd vdd 0 sg13g2_dfrbp_1
xr6 q6 qn6 ck bit vdd vdd 0 sg13g2_dfrbp_1
cwck ck 0 10f

.control
set wr_singlescale
set wr_vecnames
save clk ck ck1 rst boost vinp vinn topp topn vcm xsp.gate xsn.gate hold openp openn openc blocked xclockgen.go_n
+ @n.xsp.xswitch.nsg13_lv_nmos[vth] @n.xsn.xswitch.nsg13_lv_nmos[vth] @n.xshp1.nsg13_lv_nmos[vth] @n.xshn1.nsg13_lv_nmos[vth]
tran 1p 41n 0 2p uic
let half = supply / 2

* turn-off: gate below the lower of the switch terminals plus the switch's own threshold
let lowp = (v(vinp) + v(topp) - abs(v(vinp) - v(topp))) / 2
let lown = (v(vinn) + v(topn) - abs(v(vinn) - v(topn))) / 2
let overp = v(xsp.gate) - lowp - @n.xsp.xswitch.nsg13_lv_nmos[vth]
let overn = v(xsn.gate) - lown - @n.xsn.xswitch.nsg13_lv_nmos[vth]
let lowsp = (v(vcm) + v(topp) - abs(v(vcm) - v(topp))) / 2
let lowsn = (v(vcm) + v(topn) - abs(v(vcm) - v(topn))) / 2
let overs = v(boost) - (lowsp + lowsn - abs(lowsp - lowsn)) / 2 - @n.xshp1.nsg13_lv_nmos[vth]

* falling edges 3 to 5 convert, 6 to 8 calibrate; the first two fall in power-down
let start = 0
let margin = 1
let pedestal = 0
let edge = 3
while edge <= 8
  meas tran fall_at when v(clk)=$&half fall=$&edge
  meas tran fire_at when v(ck1)=$&half rise=1 td=$&fall_at
  if edge <= 5
    meas tran offp_at when overp=0 fall=1 td=$&fall_at
    meas tran offn_at when overn=0 fall=1 td=$&fall_at
    let off_at = (offp_at + offn_at + abs(offp_at - offn_at)) / 2
  else
    meas tran off_at when overs=0 fall=1 td=$&fall_at
  end
  let start = (start + fire_at - fall_at + abs(start - fire_at + fall_at)) / 2
  let gap = fire_at - off_at
  let margin = (margin + gap - abs(margin - gap)) / 2
  let edge = edge + 1
end
let start_ns = start * 1e9
let margin_ps = margin * 1e12
echo "start_ns = $&start_ns"
echo "turnoff_margin_ps = $&margin_ps"

* idle switches stay off: samplers through calibration, shorting switches through conversion
meas tran sampler_idle max overp from=26n to=41n
meas tran sampler_idle_n max overn from=26n to=41n
meas tran short_idle max overs from=12n to=25n
let idle_over = (sampler_idle + sampler_idle_n + abs(sampler_idle - sampler_idle_n)) / 2
let idle_over = (idle_over + short_idle + abs(idle_over - short_idle)) / 2
let idle_over_mv = idle_over * 1e3
echo "idle_over_mv = $&idle_over_mv"

* reset and first comparator clock after the rising clk edge, and the track start after rst
* the first rising edge after power-down finds rst already high, so it is skipped
let reset = 1
let release = 1
let track = 1
let window = 5n
let capture = 1
let edge = 4
while edge <= 7
  meas tran rise_at when v(clk)=$&half rise=$&edge
  meas tran rst_at when v(rst)=$&half rise=1 td=$&rise_at
  meas tran low_at when v(ck1)=$&half fall=1 td=$&rise_at
  let gap = rst_at - rise_at
  let reset = (reset + gap - abs(reset - gap)) / 2
  let gap = low_at - rise_at
  let release = (release + gap - abs(release - gap)) / 2
  meas tran ck_at when v(ck)=$&half rise=1 td=$&rise_at
  let gap = low_at - ck_at
  let capture = (capture + gap - abs(capture - gap)) / 2
  meas tran next_at when v(clk)=$&half fall=1 td=$&rise_at
  let gap = next_at - rst_at
  let window = (window + gap - abs(window - gap)) / 2
  if edge <= 5
    meas tran onp_at when overp=0 rise=1 td=$&rise_at
    meas tran onn_at when overn=0 rise=1 td=$&rise_at
    let on_at = (onp_at + onn_at - abs(onp_at - onn_at)) / 2
  else
    meas tran on_at when overs=0 rise=1 td=$&rise_at
  end
  let gap = on_at - rst_at
  let track = (track + gap - abs(track - gap)) / 2
  let edge = edge + 1
end
let reset_ns = reset * 1e9
let release_ns = release * 1e9
let track_ns = track * 1e9
echo "rst_after_clk_ns = $&reset_ns"
echo "ck1_low_after_clk_ns = $&release_ns"
echo "track_after_rst_ns = $&track_ns"
let window_ns = window * 1e9
let capture_ns = capture * 1e9
echo "track_window_ns = $&window_ns"
echo "ck1_low_after_ck_ns = $&capture_ns"

* top-plate step at the sampling instant, samplers in the last conversion and shorting switches in the last calibration
meas tran fall_at when v(clk)=$&half fall=5
meas tran fire_at when v(ck1)=$&half rise=1 td=$&fall_at
meas tran before_p find v(topp) at=$&fall_at
meas tran after_p find v(topp) at=$&fire_at
meas tran before_n find v(topn) at=$&fall_at
meas tran after_n find v(topn) at=$&fire_at
let sampler_pedestal_mv = 500 * (after_p - before_p + after_n - before_n)
echo "sampler_pedestal_mv = $&sampler_pedestal_mv"
meas tran fall_at when v(clk)=$&half fall=8
meas tran fire_at when v(ck1)=$&half rise=1 td=$&fall_at
meas tran before_p find v(topp) at=$&fall_at
meas tran after_p find v(topp) at=$&fire_at
meas tran before_n find v(topn) at=$&fall_at
meas tran after_n find v(topn) at=$&fire_at
let short_pedestal_mv = 500 * (after_p - before_p + after_n - before_n)
echo "short_pedestal_mv = $&short_pedestal_mv"

* calibration boost above vcm, as a fraction of vdd
meas tran boost_top max v(boost) from=36.5n to=39n
meas tran cm find v(vcm) at=38.9n
let boost_lift = (boost_top - cm) / supply
echo "boost_lift_vdd = $&boost_lift"

wrdata start.txt clk ck1 rst boost vinp vinn topp topn vcm xsp.gate xsn.gate hold openp openn openc blocked xclockgen.go_n overp overn overs
.endc
.end
