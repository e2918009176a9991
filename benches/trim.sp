trim dac step and range, one comparator with its trim dac at codes 0, 31, 32 and 63
.include fixture.sp
.param vcm=0.7

* supplies and bench sources
vdd vdd 0 pwl(0 0 2n {vdd})
vbench vbench 0 pwl(0 0 2n {vdd})
xclk vbench clk bench_clock
xtie vbench lo hi bench_tie

* input levels
* stair sets nine equal levels from 0 to 1, each set 3 ns after a decision, so that a
* slow decision near the threshold ends first, and decided 7 ns later, the first at 94 ns
* once the bias has settled at every corner. force takes the input 1 LSB lower for the
* decision in between, so that every level follows a 0 decision, because the comparator
* with its trim dac keeps a trace of its last decision of tens of microvolts.
vstair stair 0 pwl(0n 0 97n 0 97.05n 0.125 107n 0.125 107.05n 0.25 117n 0.25 117.05n 0.375
+ 127n 0.375 127.05n 0.5 137n 0.5 137.05n 0.625 147n 0.625 147.05n 0.75 157n 0.75
+ 157.05n 0.875 167n 0.875 167.05n 1)
vforce force 0 pulse(1 0 90.5n 50p 50p 6.45n 10n)
vbase1 base1 0 0
vbase2 base2 0 0
vbase3 base3 0 0
vbase4 base4 0 0
vspan1 span1 0 0
vspan2 span2 0 0
vspan3 span3 0 0
vspan4 span4 0 0

* code 0
bp1 sp1 0 v = {vcm} + (v(base1) + v(span1) * v(stair) - 18.75m * v(force)) / 2
bn1 sn1 0 v = {vcm} - (v(base1) + v(span1) * v(stair) - 18.75m * v(force)) / 2
rp1 sp1 inp1 1k
rn1 sn1 inn1 1k
xlp1 inp1 0 cap_cmim w=17.84u l=17.84u
xln1 inn1 0 cap_cmim w=17.84u l=17.84u
xck1 ck1 clk vdd 0 sg13g2_inv_4
xc1 vdd 0 ck1 inp1 inn1 dp1 dn1 dpb1 dnb1 xp1 xn1 comparator
xbias1 vbench ibias1 bench_bias
xb1 vdd 0 ibias1 lo nbias1 bias
xt1 vdd 0 nbias1 ck1 lo lo lo lo lo lo xp1 xn1 trim_dac
xdp1 dp1 0 cap_cmim w=2.2u l=2.2u
xdn1 dn1 0 cap_cmim w=2.2u l=2.2u

* code 31
bp2 sp2 0 v = {vcm} + (v(base2) + v(span2) * v(stair) - 18.75m * v(force)) / 2
bn2 sn2 0 v = {vcm} - (v(base2) + v(span2) * v(stair) - 18.75m * v(force)) / 2
rp2 sp2 inp2 1k
rn2 sn2 inn2 1k
xlp2 inp2 0 cap_cmim w=17.84u l=17.84u
xln2 inn2 0 cap_cmim w=17.84u l=17.84u
xck2 ck2 clk vdd 0 sg13g2_inv_4
xc2 vdd 0 ck2 inp2 inn2 dp2 dn2 dpb2 dnb2 xp2 xn2 comparator
xbias2 vbench ibias2 bench_bias
xb2 vdd 0 ibias2 lo nbias2 bias
xt2 vdd 0 nbias2 ck2 hi hi hi hi hi lo xp2 xn2 trim_dac
xdp2 dp2 0 cap_cmim w=2.2u l=2.2u
xdn2 dn2 0 cap_cmim w=2.2u l=2.2u

* code 32
bp3 sp3 0 v = {vcm} + (v(base3) + v(span3) * v(stair) - 18.75m * v(force)) / 2
bn3 sn3 0 v = {vcm} - (v(base3) + v(span3) * v(stair) - 18.75m * v(force)) / 2
rp3 sp3 inp3 1k
rn3 sn3 inn3 1k
xlp3 inp3 0 cap_cmim w=17.84u l=17.84u
xln3 inn3 0 cap_cmim w=17.84u l=17.84u
xck3 ck3 clk vdd 0 sg13g2_inv_4
xc3 vdd 0 ck3 inp3 inn3 dp3 dn3 dpb3 dnb3 xp3 xn3 comparator
xbias3 vbench ibias3 bench_bias
xb3 vdd 0 ibias3 lo nbias3 bias
xt3 vdd 0 nbias3 ck3 lo lo lo lo lo hi xp3 xn3 trim_dac
xdp3 dp3 0 cap_cmim w=2.2u l=2.2u
xdn3 dn3 0 cap_cmim w=2.2u l=2.2u

* code 63
bp4 sp4 0 v = {vcm} + (v(base4) + v(span4) * v(stair) - 18.75m * v(force)) / 2
bn4 sn4 0 v = {vcm} - (v(base4) + v(span4) * v(stair) - 18.75m * v(force)) / 2
rp4 sp4 inp4 1k
rn4 sn4 inn4 1k
xlp4 inp4 0 cap_cmim w=17.84u l=17.84u
xln4 inn4 0 cap_cmim w=17.84u l=17.84u
xck4 ck4 clk vdd 0 sg13g2_inv_4
xc4 vdd 0 ck4 inp4 inn4 dp4 dn4 dpb4 dnb4 xp4 xn4 comparator
xbias4 vbench ibias4 bench_bias
xb4 vdd 0 ibias4 lo nbias4 bias
xt4 vdd 0 nbias4 ck4 hi hi hi hi hi hi xp4 xn4 trim_dac
xdp4 dp4 0 cap_cmim w=2.2u l=2.2u
xdn4 dn4 0 cap_cmim w=2.2u l=2.2u

* loads
* 480 fF is one top plate (96 units of 5 fF), and 1 kohm holds it through a decision
* (0.48 ns) yet settles each 1 LSB step to 13 uV, the same for every level; 8 fF on each
* output stands for the dac driver, ready cell and capture gate

.control
save stair dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4
echo code run level dp dn > trim_search.txt
let codes = vector(4)
let codes[0] = 0
let codes[1] = 31
let codes[2] = 32
let codes[3] = 63
let base = unitvec(4) * (-8 * 18.75m)
let span = unitvec(4) * (16 * 18.75m)

* narrowing search
* each run decides nine levels across every window, and the next window spans the two
* levels around the first 1 decision, widened by a quarter step and by 0.5 % of the
* threshold a side; the bias is still settling to that 0.5 % when the first levels are
* decided at slow_hot, which moves a large threshold by more than a step between runs
let run = 0
while run < 5
  let i = 0
  foreach k 1 2 3 4
    let value = base[i]
    alter vbase$k dc = $&value
    let value = span[i]
    alter vspan$k dc = $&value
    let i = i + 1
  end
  tran 50p 177n uic

  let i = 0
  foreach k 1 2 3 4
    let code = codes[i]
    let first = -1
    let j = 0
    while j < 9
      let at = 96.9n + j * 10n
      meas tran high find v(dp$k) at=$&at > /dev/null
      meas tran low find v(dn$k) at=$&at > /dev/null
      let level = base[i] + span[i] * j / 8
      echo $&code $&run $&level $&high $&low >> trim_search.txt
      if first < 0
        if high > low
          let first = j
        end
      end
      let j = j + 1
    end
    if first > 0
      let step = span[i] / 8
      let slack = 0.005 * abs(base[i] + (first - 0.5) * step)
      let base[i] = base[i] + (first - 1.25) * step - slack
      let span[i] = 1.5 * step + 2 * slack
    end
    let i = i + 1
  end
  destroy all
  let run = run + 1
end
.endc
.end
