sampler block bench
.param track=1.2n period=5n amplitude=0.3 step=0 vcm=0.7

* supply ramped from zero, since the floating boot nodes leave no operating point
vsupply vdd 0 pwl(0 0 1n {vdd})
vreference vrefp 0 {vrefp}

* one input side from 50 ohm
* 95 MHz gives 19 cycles in 40 samples at 200 MHz, so the record is coherent
vsine sine 0 sin({vcm} {amplitude} 95meg 0 0 10)
vstep drive sine pulse({-0.3*step} {0.3*step} {period+track+0.5*(period-track)} 30p 30p {period} {2*period})
rsource drive vin 50

* clock through kit inverters, hold is its complement as the clock generator drives it
vclock clock_in 0 pulse({vdd} 0 {period} 30p 30p {track} {period})
xclock clk clock_in vdd 0 sg13g2_inv_4
xhold hold clk vdd 0 sg13g2_inv_8

xs vdd 0 hold vin vout open sampler
copen open 0 5f

* top plate load as integrated, 96 Cu of 8.1 fF a side
* two dac halves of 31 Cu step the top plate up and down while the switch is open
vup up_in 0 pulse({vrefp} 0 {period+track+0.5n} 30p 30p {period-track-1n} {2*period})
xup_driver up_bottom up_in vrefp 0 sg13g2_inv_8
vdown down_in 0 pulse(0 {vrefp} {2*period+track+0.5n} 30p 30p {period-track-1n} {2*period})
xdown_driver down_bottom down_in vrefp 0 sg13g2_inv_8
xup vout up_bottom cap_cmim w=2.27u l=2.27u m=31
xdown vout down_bottom cap_cmim w=2.27u l=2.27u m=31
cwire vout 0 25f

* the six slices' kick compensation, their clocks low in track
xlift vout 0 cap_cmim w=3.21u l=3.21u m=6

* comparators in reset, integration nodes at vdd and tails open, the other input at vcm
vcommon common 0 {vcm}
xinput vdd vout tail 0 sg13_lv_nmos w=16u l=0.16u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u m=6
xother vdd common tail 0 sg13_lv_nmos w=16u l=0.16u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u m=6
xtail tail 0 0 0 sg13_lv_nmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u m=6

* the six slices' shorting switches, open in conversion
xshort vout 0 common 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u m=6

.control
set wr_singlescale
set wr_vecnames
save drive vin vout clk hold open vdd xs.late xs.track xs.top xs.bottom xs.gate xs.link xs.start xs.upper xs.copy

* sine, 4 periods of start-up and 40 samples
tran 2p 223n 0 2p uic
wrdata sine.txt drive vin vout clk hold open vdd xs.late xs.track xs.top xs.bottom xs.gate xs.link xs.start xs.upper xs.copy

* full-scale steps
* the track window is widened to 3 ns so that a slow settling is still measured
alterparam amplitude=0
alterparam step=1
alterparam track=3n
alterparam period=8n
reset
tran 2p 48n 0 2p uic
wrdata step.txt drive vin vout clk hold open vdd xs.late xs.track xs.top xs.bottom xs.gate xs.link xs.start xs.upper xs.copy
.endc
.end
