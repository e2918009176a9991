.subckt ready vdd vss dp dn dpb dnb rst hold settled ckprev cknext decided

* reset complement
xrstb_n rstb rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstb_p rstb rst vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* double pass-transistor xnor of dp and dnb
xpass_one_p decided dpb dnb vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xpass_one_n decided dnb dp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpass_zero_p decided dnb dpb vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xpass_zero_n decided dpb dn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* decided is high for 10 and 01 only. each decision is passed by a pmos from a
* complement that stays high, with an nmos following the output that rises, so the
* edge needs no inverter; 1.6 um pmos took 18 ps off the ready at slow_cold against
* 0.8 um, now that the complements are as strong as an inv_2

* calibration fallback
xlate_n1 late ckprev stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlate_n2 stack hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlate_p1 late ckprev vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlate_p2 late hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfallback_n fallback late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfallback_p fallback late vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* with hold high, cknext rises 0.34 ns after ckprev at slow_cold, so comparator 6
* fires by about 2.0 ns when every comparator sees almost nothing; the 0.2 um pmos
* sets that delay

* fire gate
xfire_rst_n foot rstb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xfire_settled_n gated settled foot vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xfire_decided_n readyb decided gated vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.96u pd=4.68u
xfire_fallback_n readyb fallback foot vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xfire_rst_p readyb rstb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfire_fallback_p hang fallback vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xfire_decided_p readyb decided hang vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xfire_settled_p readyb settled hang vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* readyb = not (rstb and ((decided and settled) or fallback)). settled is tied high in
* every slice but the first, whose step must settle before comparator 2 fires; rstb and
* settled are 8 um so that, sitting in series with decided, they cost about 5 ps

* keepers
xkeep_p readyb cknext vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeep_dp both dp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkeep_dn readyb dn both vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* a comparator whose outputs sag to mid-rail together lifts decided to about 0.45 vdd
* through the following nmos, which at fast_hot would pull readyb through the
* driver's threshold; the keeper on cknext and the pair on dp and dn hold it up and
* let go once either output is fully up, for about 10 ps of delay

* clock driver
xclock_n cknext readyb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.96u pd=4.68u
xclock_p cknext readyb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=24.1u pd=17.5u
* 16 um lifts the next comparator's clock with its trim dac's switches, a capture gate,
* the next fallback and wire, about 90 fF. the falling edge resets the next comparator,
* whose kick on the top plates must come early in track for the samplers to remove it,
* so the nmos is 4 um
.ends
