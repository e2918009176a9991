.subckt slice vdd vss ck topp topn vcm boost nbias c0 c1 c2 c3 c4 c5 rst hold settled
+ dp dn dpb dnb cknext decided

xcomp vdd vss ck topp topn dp dn dpb dnb xp xn comparator
xtrim vdd vss nbias ck c0 c1 c2 c3 c4 c5 xp xn trim_dac
xready vdd vss dp dn dpb dnb rst hold settled ck cknext decided ready

* shorting switches
xsp topp boost vcm vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
xsn topn boost vcm vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
* 2.5 um each leaves a smaller pedestal than a sixth of the sampler switch would with
* the calibration driver's lower boost

* common-mode kick compensation
xliftp topp ck cap_cmim w=3.21u l=3.21u
xliftn topn ck cap_cmim w=3.21u l=3.21u
* about 16 fF each, so that the clock's rise returns the 16 to 25 fC (slow_cold to
* fast_hot) that the pair's channel and falling drains take from each top plate as the
* comparator fires, which otherwise sank the common mode about 35 mV a comparator.
* the clock's fall in track cancels the reset kick the same way
.ends
