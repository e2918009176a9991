nbias after a trim step, six trim dacs on one bias with their comparators clocked
.param vcm=0.7 lsb=18.75m change=203.5n

vdd vdd 0 pwl(0 0 2n {vdd})
xreference vdd ibias bench_bias
xclock vdd clk bench_clock
xtie vdd lo hi bench_tie
xbias vdd 0 ibias lo nbias bias

* unit replica
vunit unitdrain 0 0.5
xunit unitdrain nbias 0 0 sg13_lv_nmos w=0.6u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
* one trim unit with its drain at 0.5 V reads the current that nbias sets

* top plates at half an lsb
vtopp sourcep 0 {vcm + lsb/4}
vtopn sourcen 0 {vcm - lsb/4}
rtopp sourcep topp 50
rtopn sourcen topn 50
xplatep topp 0 cap_cmim w=22.75u l=22.75u
xplaten topn 0 cap_cmim w=22.75u l=22.75u

* every lane steps from code 32 to 48 1 ns after a rising clock edge, as the sequencer's
* outputs follow the clock, so one segment of 16 units a side changes sides
vstep stepin 0 pwl(0 0 {change} 0 {change + 30p} {vdd})
xstep c4 stepin vdd 0 sg13g2_buf_1
.subckt bench_slice vdd clk topp topn nbias lo hi c4
xck ck clk vdd 0 sg13g2_inv_4
xcomparator vdd 0 ck topp topn dp dn dpb dnb xp xn comparator
xtrim vdd 0 nbias ck lo lo lo lo c4 hi xp xn trim_dac
xloadp dp 0 cap_cmim w=3.11u l=3.11u
xloadn dn 0 cap_cmim w=3.11u l=3.11u
xloadpb dpb 0 cap_cmim w=2.25u l=2.25u
xloadnb dnb 0 cap_cmim w=2.25u l=2.25u
.ends
xs1 vdd clk topp topn nbias lo hi c4 bench_slice
xs2 vdd clk topp topn nbias lo hi c4 bench_slice
xs3 vdd clk topp topn nbias lo hi c4 bench_slice
xs4 vdd clk topp topn nbias lo hi c4 bench_slice
xs5 vdd clk topp topn nbias lo hi c4 bench_slice
xs6 vdd clk topp topn nbias lo hi c4 bench_slice
cwire nbias 0 30f

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vunit) v(nbias)
tran 20p 250n
wrdata settling.txt v(clk) i(vunit) v(nbias)
.endc
.end
