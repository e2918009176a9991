.subckt slice vdd vss ck topp topn vcm boost nbias c0 c1 c2 c3 c4 c5 rst cal dp dn dpb dnb rdy

xcomp vdd vss ck topp topn dp dn dpb dnb xp xn comparator
xtrim vdd vss nbias ck c0 c1 c2 c3 c4 c5 xp xn trim_dac
xready vdd vss dp dn dpb dnb rst cal ck rdy ready

* shorting switches
xsp topp boost vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsn topn boost vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* a sixth of the 24 um sampler switch each, so the six slices together leave the sampler's
* pedestal on the top plates when calibration opens them
.ends
