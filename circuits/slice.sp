.subckt slice vdd vss ck topp topn vcm boost nbias c0 c1 c2 c3 c4 c5 rst cal dp dn dpb dnb rdy

xcomp vdd vss ck topp topn dp dn dpb dnb xp xn comparator
xtrim vdd vss nbias ck c0 c1 c2 c3 c4 c5 xp xn trim_dac
xready vdd vss dp dn dpb dnb rst cal ck rdy ready

* shorting switches
xsp topp boost vcm vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xsn topn boost vcm vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
* a sixth of the sampler switch each, so the six slices together leave the sampler's
* pedestal on the top plates when calibration opens them
.ends
