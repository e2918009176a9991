trim dac step and range, one comparator with its trim dac at codes 0, 31, 32 and 63
.include fixture.sp
.param vcm=0.7 lsb=18.75m
.param level0=0 level31=0 level32=0 level63=0

* supplies
vdd vdd 0 {vdd}
xtie vdd lo hi bench_tie

* clock
* a first decision at -4 lsb from 0.2 ns, 1.5 ns of reset from 1.0 ns, and the measured
* decision from 2.5 ns, so that every level is decided after the same history
vclock clock_bar 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0 1.0n 0 1.03n {vdd} 2.5n {vdd} 2.53n 0)

* sampling
* a bench switch whose gate is lifted to vcm + vdd samples each level from 1.1 ns and
* falls slowly until 0.1 ns before ck, so that its channel charge returns to the source;
* the sources sit 25 mV above vcm, which the switch's turn-off takes back
vsample sample 0 pwl(0 0 1.05n 0 1.08n {vcm + vdd} 2.15n {vcm + vdd} 2.4n 0)

* code 0
vsourcep0 sourcep0 0 pwl(0 {vcm + 25m - 2*lsb} 1.1n {vcm + 25m - 2*lsb} 1.15n {vcm + 25m + level0/2})
vsourcen0 sourcen0 0 pwl(0 {vcm + 25m + 2*lsb} 1.1n {vcm + 25m + 2*lsb} 1.15n {vcm + 25m - level0/2})
rsourcep0 sourcep0 drivep0 50
rsourcen0 sourcen0 driven0 50
xsamplep0 inp0 sample drivep0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
xsamplen0 inn0 sample driven0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
rholdp0 drivep0 inp0 100meg
rholdn0 driven0 inn0 100meg
xplatep0 inp0 0 cap_cmim w=17.84u l=17.84u
xplaten0 inn0 0 cap_cmim w=17.84u l=17.84u
xclock0 ck0 clock_bar vdd 0 sg13g2_inv_4
xcomparator0 vdd 0 ck0 inp0 inn0 dp0 dn0 dpb0 dnb0 xp0 xn0 comparator
xreference0 vdd ibias0 bench_bias
xbias0 vdd 0 ibias0 lo nbias0 bias
xtrim0 vdd 0 nbias0 ck0 lo lo lo lo lo lo xp0 xn0 trim_dac
xloadp0 dp0 0 cap_cmim w=3.11u l=3.11u
xloadn0 dn0 0 cap_cmim w=3.11u l=3.11u
xloadpb0 dpb0 0 cap_cmim w=2.25u l=2.25u
xloadnb0 dnb0 0 cap_cmim w=2.25u l=2.25u

* code 31
vsourcep31 sourcep31 0 pwl(0 {vcm + 25m - 2*lsb} 1.1n {vcm + 25m - 2*lsb} 1.15n {vcm + 25m + level31/2})
vsourcen31 sourcen31 0 pwl(0 {vcm + 25m + 2*lsb} 1.1n {vcm + 25m + 2*lsb} 1.15n {vcm + 25m - level31/2})
rsourcep31 sourcep31 drivep31 50
rsourcen31 sourcen31 driven31 50
xsamplep31 inp31 sample drivep31 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
xsamplen31 inn31 sample driven31 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
rholdp31 drivep31 inp31 100meg
rholdn31 driven31 inn31 100meg
xplatep31 inp31 0 cap_cmim w=17.84u l=17.84u
xplaten31 inn31 0 cap_cmim w=17.84u l=17.84u
xclock31 ck31 clock_bar vdd 0 sg13g2_inv_4
xcomparator31 vdd 0 ck31 inp31 inn31 dp31 dn31 dpb31 dnb31 xp31 xn31 comparator
xreference31 vdd ibias31 bench_bias
xbias31 vdd 0 ibias31 lo nbias31 bias
xtrim31 vdd 0 nbias31 ck31 hi hi hi hi hi lo xp31 xn31 trim_dac
xloadp31 dp31 0 cap_cmim w=3.11u l=3.11u
xloadn31 dn31 0 cap_cmim w=3.11u l=3.11u
xloadpb31 dpb31 0 cap_cmim w=2.25u l=2.25u
xloadnb31 dnb31 0 cap_cmim w=2.25u l=2.25u

* code 32
vsourcep32 sourcep32 0 pwl(0 {vcm + 25m - 2*lsb} 1.1n {vcm + 25m - 2*lsb} 1.15n {vcm + 25m + level32/2})
vsourcen32 sourcen32 0 pwl(0 {vcm + 25m + 2*lsb} 1.1n {vcm + 25m + 2*lsb} 1.15n {vcm + 25m - level32/2})
rsourcep32 sourcep32 drivep32 50
rsourcen32 sourcen32 driven32 50
xsamplep32 inp32 sample drivep32 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
xsamplen32 inn32 sample driven32 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
rholdp32 drivep32 inp32 100meg
rholdn32 driven32 inn32 100meg
xplatep32 inp32 0 cap_cmim w=17.84u l=17.84u
xplaten32 inn32 0 cap_cmim w=17.84u l=17.84u
xclock32 ck32 clock_bar vdd 0 sg13g2_inv_4
xcomparator32 vdd 0 ck32 inp32 inn32 dp32 dn32 dpb32 dnb32 xp32 xn32 comparator
xreference32 vdd ibias32 bench_bias
xbias32 vdd 0 ibias32 lo nbias32 bias
xtrim32 vdd 0 nbias32 ck32 lo lo lo lo lo hi xp32 xn32 trim_dac
xloadp32 dp32 0 cap_cmim w=3.11u l=3.11u
xloadn32 dn32 0 cap_cmim w=3.11u l=3.11u
xloadpb32 dpb32 0 cap_cmim w=2.25u l=2.25u
xloadnb32 dnb32 0 cap_cmim w=2.25u l=2.25u

* code 63
vsourcep63 sourcep63 0 pwl(0 {vcm + 25m - 2*lsb} 1.1n {vcm + 25m - 2*lsb} 1.15n {vcm + 25m + level63/2})
vsourcen63 sourcen63 0 pwl(0 {vcm + 25m + 2*lsb} 1.1n {vcm + 25m + 2*lsb} 1.15n {vcm + 25m - level63/2})
rsourcep63 sourcep63 drivep63 50
rsourcen63 sourcen63 driven63 50
xsamplep63 inp63 sample drivep63 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
xsamplen63 inn63 sample driven63 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
rholdp63 drivep63 inp63 100meg
rholdn63 driven63 inn63 100meg
xplatep63 inp63 0 cap_cmim w=17.84u l=17.84u
xplaten63 inn63 0 cap_cmim w=17.84u l=17.84u
xclock63 ck63 clock_bar vdd 0 sg13g2_inv_4
xcomparator63 vdd 0 ck63 inp63 inn63 dp63 dn63 dpb63 dnb63 xp63 xn63 comparator
xreference63 vdd ibias63 bench_bias
xbias63 vdd 0 ibias63 lo nbias63 bias
xtrim63 vdd 0 nbias63 ck63 hi hi hi hi hi hi xp63 xn63 trim_dac
xloadp63 dp63 0 cap_cmim w=3.11u l=3.11u
xloadn63 dn63 0 cap_cmim w=3.11u l=3.11u
xloadpb63 dpb63 0 cap_cmim w=2.25u l=2.25u
xloadnb63 dnb63 0 cap_cmim w=2.25u l=2.25u

* loads
* 480 fF top plates, 15 fF on dp and dn and 8 fF on dpb and dnb, wire included

.control
save dp0 dn0 dp31 dn31 dp32 dn32 dp63 dn63
echo code run level dp dn > trim_search.txt

* bisection
* ten halvings of each code's window, all four codes in one transient a step; the
* windows hold the thresholds at every corner with a margin
* the last halvings land within a fraction of a millivolt of a threshold, so each decision
* is read almost 2 ns after the clock (at slow_cold, 0.95 ns left one undecided)
let low = vector(4)
let high = vector(4)
let low[0] = -80m
let high[0] = 80m
let low[1] = -10m
let high[1] = 10m
let low[2] = -10m
let high[2] = 10m
let low[3] = -80m
let high[3] = 80m
let run = 0
while run < 10
  let middle = (low + high) / 2
  let value = middle[0]
  alterparam level0 = $&value
  let value = middle[1]
  alterparam level31 = $&value
  let value = middle[2]
  alterparam level32 = $&value
  let value = middle[3]
  alterparam level63 = $&value
  reset
  tran 10p 4.5n
  meas tran high0 find v(dp0) at=4.45n
  meas tran low0 find v(dn0) at=4.45n
  let value = middle[0]
  echo 0 $&run $&value $&high0 $&low0 >> trim_search.txt
  if high0 > low0
    let high[0] = middle[0]
  else
    let low[0] = middle[0]
  end
  meas tran high31 find v(dp31) at=4.45n
  meas tran low31 find v(dn31) at=4.45n
  let value = middle[1]
  echo 31 $&run $&value $&high31 $&low31 >> trim_search.txt
  if high31 > low31
    let high[1] = middle[1]
  else
    let low[1] = middle[1]
  end
  meas tran high32 find v(dp32) at=4.45n
  meas tran low32 find v(dn32) at=4.45n
  let value = middle[2]
  echo 32 $&run $&value $&high32 $&low32 >> trim_search.txt
  if high32 > low32
    let high[2] = middle[2]
  else
    let low[2] = middle[2]
  end
  meas tran high63 find v(dp63) at=4.45n
  meas tran low63 find v(dn63) at=4.45n
  let value = middle[3]
  echo 63 $&run $&value $&high63 $&low63 >> trim_search.txt
  if high63 > low63
    let high[3] = middle[3]
  else
    let low[3] = middle[3]
  end
  destroy all
  let run = run + 1
end
.endc
.end
