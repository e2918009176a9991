capture block bench, the code register with the comparators' deadlines
.param never=20n hold=0
.param tc2=1.25n tc3=1.5n tc4=1.75n tc5=2.0n tc6=2.25n
.param td1=never td2=1.37n td3=never td4=1.87n td5=never td6=2.37n

vsupply vdd 0 pwl(0 0 0.3n {vdd})

* every input through a kit buffer, so that each edge is a real one
.subckt edge out vdd params: start=0 width=1n
vsource raw 0 pulse(0 {vdd} {start} 30p 30p {width} 100n)
xbuffer out raw vdd 0 sg13g2_buf_2
.ends

* the supply ramps and rst pulses first, since the operating point of the kit flops
* fails at slow_cold
* capture edge at 4.5 ns, after which rst rises and every clock falls
xck ck vdd edge start=4.5n width=1n
vrst rst_raw 0 pwl(0 0 0.4n 0 0.43n {vdd} 0.8n {vdd} 0.83n 0 4.6n 0 4.63n {vdd})
xrst rst rst_raw vdd 0 sg13g2_buf_2
xhold hold vdd edge start={(1-hold)*never} width=10n
xpdb pdb vdd edge start=0.5n width=10n
xc1 ck1 vdd edge start=1.0n width={4.7n-1.0n}
xc2 ck2 vdd edge start={tc2} width={max(4.7n-tc2, 0.1n)}
xc3 ck3 vdd edge start={tc3} width={max(4.7n-tc3, 0.1n)}
xc4 ck4 vdd edge start={tc4} width={max(4.7n-tc4, 0.1n)}
xc5 ck5 vdd edge start={tc5} width={max(4.7n-tc5, 0.1n)}
xc6 ck6 vdd edge start={tc6} width={max(4.7n-tc6, 0.1n)}
xd1 dn1 vdd edge start={td1} width={max(4.7n-td1, 0.1n)}
xd2 dn2 vdd edge start={td2} width={max(4.7n-td2, 0.1n)}
xd3 dn3 vdd edge start={td3} width={max(4.7n-td3, 0.1n)}
xd4 dn4 vdd edge start={td4} width={max(4.7n-td4, 0.1n)}
xd5 dn5 vdd edge start={td5} width={max(4.7n-td5, 0.1n)}
xd6 dn6 vdd edge start={td6} width={max(4.7n-td6, 0.1n)}

xcapture vdd 0 ck rst hold pdb ck1 ck2 ck3 ck4 ck5 ck6 dn1 dn2 dn3 dn4 dn5 dn6
+ d0 d1 d2 d3 d4 d5 capture

* next stage
cload0 d0 0 5f
cload1 d1 0 5f
cload2 d2 0 5f
cload3 d3 0 5f
cload4 d4 0 5f
cload5 d5 0 5f

.tran 5p 5.5n uic
.control
let misses = 0

* four cases, each with the code that it must give:
* every comparator on time, decisions 1 0 1 0 1 0
* comparator 2 decides 0 after its deadline and fires the rest, which decide 1 until
* the capture cuts comparator 5 short; comparator 2 must read 1 and every later bit 0
* comparator 2 never decides
* hold high, every decision slow, each read as its own
let expected = vector(4)
let expected[0] = 42
let expected[1] = 48
let expected[2] = 16
let expected[3] = 21
let case = 0
while case < 4
  if case = 1
    alterparam td2 = 2.6n
    alterparam tc3 = 2.85n
    alterparam td3 = never
    alterparam tc4 = 3.3n
    alterparam td4 = never
    alterparam tc5 = 3.8n
    alterparam td5 = never
    alterparam tc6 = never
    alterparam td6 = never
  end
  if case = 2
    alterparam td1 = 1.12n
    alterparam tc2 = 1.25n
    alterparam td2 = never
    alterparam tc3 = never
    alterparam tc4 = never
    alterparam tc5 = never
  end
  if case = 3
    alterparam hold = 1
    alterparam td1 = 2.0n
    alterparam tc2 = 1.4n
    alterparam tc3 = 1.8n
    alterparam td3 = 2.6n
    alterparam tc4 = 2.2n
    alterparam tc5 = 2.6n
    alterparam td5 = 3.3n
    alterparam tc6 = 3.0n
  end
  reset
  run
  meas tran b5 find v(d5) at=5.3n
  meas tran b4 find v(d4) at=5.3n
  meas tran b3 find v(d3) at=5.3n
  meas tran b2 find v(d2) at=5.3n
  meas tran b1 find v(d1) at=5.3n
  meas tran b0 find v(d0) at=5.3n
  meas tran supply find v(vdd) at=5.3n
  let half = supply/2
  let code = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  let want = expected[case]
  echo "case $&case: code $&code, expected $&want"
  if code ne want
    let misses = misses + 1
  end
  let case = case + 1
end
echo "capture_misses = $&misses"
.endc
.end
