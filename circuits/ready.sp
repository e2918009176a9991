.subckt ready vdd vss dp dn dpb dnb rst hold settled ckprev cknext decided

* reset complement
xrstb_n rstb rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstb_p rstb rst vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* double pass-transistor xnor of dp and dnb
xpass_one_p decided dn dp vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xpass_one_n decided dnb dp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpass_zero_p decided dp dn vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xpass_zero_n decided dpb dn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* decided is high for 10 and 01 only. each output that rises reaches decided through
* a gate that is already open, the pmos held by the other output at 0 and the nmos by
* its complement at vdd, so decided follows dp or dn without waiting for a complement
xpass_one_q decided dpb dnb vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xpass_zero_q decided dnb dpb vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* at 1.08 v neither half of a gate passes mid-rail well, so decided stalls near 0.5 v
* until the output is almost up. these pmos pass the complement that stays at vdd once
* the other one falls and finish the edge, 10 ps at slow_cold; the nmos halves stay
* at 0.3 um because the one from the losing output holds decided low until then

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
xfire_rst_n foot rstb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26u pd=17.4u
xfire_settled_n gated settled foot vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xfire_decided_n readyb decided gated vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.96u pd=4.68u
xfire_fallback_n readyb fallback foot vss sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
xfire_rst_p readyb rstb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfire_fallback_p hang fallback vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xfire_decided_p readyb decided hang vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xfire_settled_p readyb settled hang vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* readyb = not (rstb and ((decided and settled) or fallback)). settled is tied high in
* every slice but the first, whose step must settle before comparator 2 fires. the foot
* is 16 um because only the cell's own reset inverter drives it; settled stays at 8 um,
* the load that the dac's bit-1 replica was timed against

* keepers
xkeep_p readyb cknext vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeep_dp both dp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xkeep_dn readyb dn both vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* a comparator whose outputs sag to mid-rail together lifts decided to about 0.42 vdd,
* which at fast_hot would pull readyb through the driver's threshold. the keeper on
* cknext and the pair on dp and dn hold it up and let go once either output is up;
* the pair is 1.2 um because the open gates above hold decided there for longer, and
* 0.6 um let the sagging case fire at fast_hot

* clock driver
xclock_n cknext readyb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.96u pd=4.68u
xclock_p cknext readyb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=24.1u pd=17.5u
* 16 um lifts the next comparator's clock with its trim dac's switches, a capture gate,
* the next fallback and wire, about 90 fF. the falling edge resets the next comparator,
* whose kick on the top plates must come early in track for the samplers to remove it,
* so the nmos is 4 um
.ends
