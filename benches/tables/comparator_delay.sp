comparator decision delay with the loads of a slice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../circuits/comparator.sp
.include ../../circuits/trim_dac.sp
.include ../../circuits/bias.sp
.include ../../circuits/ready.sp
.temp 27
.param supply=1.2
.param common=0.7
.param lsb=18.75m
.param input=0.5
.options method=gear reltol=1e-4

vdd vdd 0 {supply}
vss vss 0 0

* clock through a kit inverter
* a first decision from 0.2 ns, 1.5 ns of reset from 1.0 ns, and the measured one from 2.5 ns;
* an inv_8 rises as fast as the ready cell's 8 um clock driver, which fires ck2 to ck6
vclock clock_bar vss pwl(0 {supply} 0.2n {supply} 0.23n 0 1.0n 0 1.03n {supply} 2.5n {supply} 2.53n 0)
xclock ck clock_bar vdd vss sg13g2_inv_8
xwireck ck vss cap_cmim w=2u l=2u

* reset of the ready cell, released 0.25 ns before each decision
vreset reset_in vss pwl(0 {supply} 0.1n {supply} 0.13n 0 1.0n 0 1.03n {supply} 2.2n {supply} 2.23n 0)
xreset rst reset_in vdd vss sg13g2_buf_1

* inputs on the dac top plates
* the first decision sees the opposite input, so the measured one starts from the worse
* history; a bench switch whose gate is lifted to common + supply samples the new input
* from 1.1 ns and falls slowly until 0.1 ns before ck, so its channel charge returns to
* the source; the sources sit 25 mV above common, which the switch's turn-off takes back
vsourcep source_p vss pwl(0 {common + 25m - input*lsb/2} 1.1n {common + 25m - input*lsb/2} 1.15n {common + 25m + input*lsb/2})
vsourcen source_n vss pwl(0 {common + 25m + input*lsb/2} 1.1n {common + 25m + input*lsb/2} 1.15n {common + 25m - input*lsb/2})
rsourcep source_p drive_p 50
rsourcen source_n drive_n 50
vsample sample vss pwl(0 0 1.05n 0 1.08n {common + supply} 2.15n {common + supply} 2.4n 0)
xsamplep inp sample drive_p vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
xsamplen inn sample drive_n vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=21u pd=21u
rholdp drive_p inp 100meg
rholdn drive_n inn 100meg
xplatep inp vss cap_cmim w=17.84u l=17.84u
xplaten inn vss cap_cmim w=17.84u l=17.84u

* device under test with its trim dac at code 32
xcomparator vdd vss ck inp inn dp dn dpb dnb xp xn comparator
xtrim vdd vss nbias ck vss vss vss vss vss vdd xp xn trim_dac

* bias
iref reference vss 10u
xmirrorin reference reference vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmirrorout ibias reference vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xbias vdd vss ibias vss nbias bias

* ready cell of the slice, with the next comparator's clock on cknext
xready vdd vss dp dn dpb dnb rst vss vdd ck cknext decided ready
xloadnext cknext vss cap_cmim w=5u l=5u

* first stages of dac bit 1, the heaviest, with the plate drivers' gates behind them
xdacpn stagep dp vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
xdacpp stagep dp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacpholdp stagep vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacpgn vss stagep vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xdacpgp vdd stagep vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xdacnn stagen dn vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
xdacnp stagen dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacnholdp stagen vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacngn vss stagen vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
xdacngp vdd stagen vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
xdacpbp stagepb dpb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdacpbn stagepb dpb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacpbholdn stagepb vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacpbgn vss stagepb vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.1u pd=7.52u
xdacpbgp vdd stagepb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u
xdacnbp stagenb dnb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdacnbn stagenb dnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacnbholdn stagenb vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdacnbgn vss stagenb vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.1u pd=7.52u
xdacnbgp vdd stagenb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u

* capture gate on dn
xcapture captured dn ck vdd vss sg13g2_nor2b_1

* wire to the dac and the capture gates, about 50 um at 0.1 fF/um each
xwirep dp vss cap_cmim w=1.8u l=1.8u
xwiren dn vss cap_cmim w=1.8u l=1.8u
xwirepb dpb vss cap_cmim w=1.8u l=1.8u
xwirenb dnb vss cap_cmim w=1.8u l=1.8u

.control
save v(ck) v(dp) v(dn)
foreach value 0.1 -0.1
  alterparam input = $value
  reset
  tran 10p 3.5n
  wrdata delay_$value v(ck) v(dp) v(dn)
  destroy all
end
.endc

.end
