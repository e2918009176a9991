.subckt slice vdd vss ck topp topn vcm boost nbias c0 c1 c2 c3 c4 c5 rst cal dp dn dpb dnb rdy

xcomp vdd vss ck topp topn dp dn dpb dnb xp xn comparator
xtrim vdd vss nbias ck c0 c1 c2 c3 c4 c5 xp xn trim_dac
xready vdd vss dp dn dpb dnb rst cal ck rdy ready

* shorting switches
xsp topp boost vcm vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xsn topn boost vcm vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
* 2.5 um each, not a sixth of the 24 um sampler switch: with the calibration driver's
* lower boost, 4 um switches left a larger pedestal than the sampler, and the trims that
* the search found put the codes after a wake 2 to 5 LSB low at typical
.ends
