comparator delay, complement, ready, clock load, charge and kick, with its trim dac at code 32 and the slice's loads
.include fixture.sp
.param vcm=0.7 lsb=18.75m input=1

* supplies
* the comparator and its buffers draw from vcomp, the trim dac's code logic from vdd
vdd vdd 0 {vdd}
vcomp comparator_supply 0 {vdd}
xtie vdd lo hi bench_tie

* clock
* a first decision on the opposite input from 0.2 ns, 1.5 ns of reset from 1.0 ns, and the
* measured decision from 2.5 ns; vclockprobe carries the clock driver's charge into ck
* a kit inv_8 rises as fast as the ready cell's 8 um clock driver, which fires ck2 to ck6
vclock clock_bar 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0 1.0n 0 1.03n {vdd} 2.5n {vdd} 2.53n 0)
xclock clock_out clock_bar vdd 0 sg13g2_inv_8
vclockprobe clock_out ck 0
xwireck ck 0 cap_cmim w=2u l=2u

* reset of the ready cell, released 0.25 ns before each decision
vreset reset_in 0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0 1.0n 0 1.03n {vdd} 2.2n {vdd} 2.23n 0)
xreset rst reset_in vdd 0 sg13g2_buf_1

* sampling
* a bench switch whose gate is lifted to vcm + vdd samples the input from 1.1 ns and falls
* slowly until 0.1 ns before ck, so that its channel charge returns to the source; the
* sources sit 25 mV above vcm, which the switch's turn-off takes back
vsample sample 0 pwl(0 0 1.05n 0 1.08n {vcm + vdd} 2.15n {vcm + vdd} 2.4n 0)
vsourcep sourcep 0 pwl(0 {vcm + 25m - input*lsb/2} 1.1n {vcm + 25m - input*lsb/2} 1.15n {vcm + 25m + input*lsb/2})
vsourcen sourcen 0 pwl(0 {vcm + 25m + input*lsb/2} 1.1n {vcm + 25m + input*lsb/2} 1.15n {vcm + 25m - input*lsb/2})
rsourcep sourcep drivep 50
rsourcen sourcen driven 50
xsamplep inp sample drivep 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
xsamplen inn sample driven 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
rholdp drivep inp 100meg
rholdn driven inn 100meg
xplatep inp 0 cap_cmim w=17.84u l=17.84u
xplaten inn 0 cap_cmim w=17.84u l=17.84u

* device under test
xcomparator comparator_supply 0 ck inp inn dp dn dpb dnb xp xn comparator
xreference vdd ibias bench_bias
xbias vdd 0 ibias lo nbias bias
xtrim vdd 0 nbias ck lo lo lo lo lo hi xp xn trim_dac

* ready cell of the slice, with the next comparator's clock on cknext
xready vdd 0 dp dn dpb dnb rst lo hi ck cknext decided ready
xloadnext cknext 0 cap_cmim w=5u l=5u

* first stages of dac bit 1, the heaviest, with the plate drivers' gates behind them
xdacpn stagep dp 0 0 sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
xdacpp stagep dp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacpholdp stagep vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacpgn 0 stagep 0 0 sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xdacpgp vdd stagep vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xdacnn stagen dn 0 0 sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
xdacnp stagen dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacnholdp stagen vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacngn 0 stagen 0 0 sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xdacngp vdd stagen vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xdacpbp stagepb dpb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdacpbn stagepb dpb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacpbholdn stagepb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacpbgn 0 stagepb 0 0 sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.1u pd=7.52u
xdacpbgp vdd stagepb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u
xdacnbp stagenb dnb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdacnbn stagenb dnb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacnbholdn stagenb 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacnbgn 0 stagenb 0 0 sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.1u pd=7.52u
xdacnbgp vdd stagenb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u

* capture gate on dn
xcapture captured dn ck vdd 0 sg13g2_nor2b_1

* wire to the dac and the capture gates, about 50 um at 0.1 fF/um each
xwirep dp 0 cap_cmim w=1.8u l=1.8u
xwiren dn 0 cap_cmim w=1.8u l=1.8u
xwirepb dpb 0 cap_cmim w=1.8u l=1.8u
xwirenb dnb 0 cap_cmim w=1.8u l=1.8u

.control
save vdd ck dp dn dpb dnb cknext inp inn vclockprobe#branch vcomp#branch
let worst = vector(4) * 0
let complement = 0
let ready = 0
let loser = 0
let wrong = 0
let charge = 0
let clock = 0
let kickcm = 0
let kickdiff = 0

* delays at the sampled common mode of 0.7 V and at 0.6 V, where the plates have sagged
let slot = 0
foreach common 0.7 0.6
  alterparam vcm = $common
  foreach value 1 -1 0.1 -0.1
    alterparam input = $value
    reset
    tran 5p 3.5n
    let half = v(vdd)[0] / 2
    meas tran start when v(ck)=$&half rise=1 td=2.4n
    meas tran next when v(cknext)=$&half rise=1 td=2.4n
    * a wrong decision leaves the preset 1 ns, which shows in the delay, and is counted
    let finish = start + 1e-9
    let inverse = finish
    let peak = 0
    if $value > 0
      meas tran finish when v(dp)=$&half rise=1 td=2.4n
      meas tran inverse when v(dpb)=$&half fall=1 td=2.4n
      meas tran peak max v(dn) from=2.5n to=3.5n
    else
      meas tran finish when v(dn)=$&half rise=1 td=2.4n
      meas tran inverse when v(dnb)=$&half fall=1 td=2.4n
      meas tran peak max v(dp) from=2.5n to=3.5n
    end
    let delay = finish - start
    if delay > 0.999e-9
      let wrong = wrong + 1
    end
    let index = slot
    if abs($value) < 0.5
      let index = slot + 1
    end
    if delay > worst[index]
      let worst[index] = delay
    end
    if inverse - finish > complement
      let complement = inverse - finish
    end
    if next - finish > ready
      let ready = next - finish
    end
    if peak / v(vdd)[0] > loser
      let loser = peak / v(vdd)[0]
    end

    * the first cycle, decision and reset, gives the charge; the measured edge the clock
    * load, and the measured decision the kick
    if $value = 1
      if $common > 0.65
        meas tran drawn integ vcomp#branch from=0.15n to=2.45n
        meas tran clocked integ vclockprobe#branch from=2.3n to=2.9n
        meas tran cmbefore find v(inp) at=2.45n
        meas tran cmafter find v(inp) at=3.45n
        meas tran othersbefore find v(inn) at=2.45n
        meas tran othersafter find v(inn) at=3.45n
        let charge = -drawn
        let clock = clocked / v(vdd)[0]
        let kickcm = (cmafter + othersafter - cmbefore - othersbefore) / 2
        let kickdiff = (cmafter - othersafter) - (cmbefore - othersbefore)
      end
    end
    destroy all
  end
  let slot = slot + 2
end

let value = worst[0] * 1e12
echo delay_1lsb_ps = $&value
let value = worst[1] * 1e12
echo delay_01lsb_ps = $&value
let value = worst[2] * 1e12
echo delay_1lsb_cm06_ps = $&value
let value = worst[3] * 1e12
echo delay_01lsb_cm06_ps = $&value
let value = complement * 1e12
echo complement_ps = $&value
let value = ready * 1e12
echo ready_ps = $&value
echo loser_peak_vdd = $&loser
let value = clock * 1e15
echo clock_load_ff = $&value
let value = charge * 1e15
echo charge_fc = $&value
let value = kickcm * 1e3
echo kick_cm_mv = $&value
let value = kickdiff * 1e3
echo kick_diff_mv = $&value
echo wrong_decisions = $&wrong
.endc
.end
