sampler block bench
.param track=1.2n period=5n amplitude=0.3 step=0

vsupply vdd 0 {vdd}
vreference vrefp 0 {vrefp}

* one input side from 50 ohm
* 95 MHz gives 19 cycles in 40 samples at 200 MHz, so the record is coherent
vsine sine 0 sin(0.6 {amplitude} 95meg 0 0 10)
vstep drive sine pulse({-0.3*step} {0.3*step} {period+track+0.5*(period-track)} 30p 30p {period} {2*period})
rsource drive vin 50

* clock and enable through kit inverters
vclock clock_in 0 pulse({vdd} 0 {period} 30p 30p {track} {period})
xclock clk clock_in vdd 0 sg13g2_inv_1
venable enable_in 0 0
xenable en enable_in vdd 0 sg13g2_inv_1

xs vdd 0 clk en vin vout sampler

* top plate load, 480 fF of dac and 40 fF of comparator inputs and wiring
* two dac halves step the top plate by 0.3 V up and down while the switch is open
vup up_in 0 pulse({vrefp} 0 {period+track+0.5n} 30p 30p {period-track-1n} {2*period})
xup_driver up_bottom up_in vrefp 0 sg13g2_inv_8
vdown down_in 0 pulse(0 {vrefp} {2*period+track+0.5n} 30p 30p {period-track-1n} {2*period})
xdown_driver down_bottom down_in vrefp 0 sg13g2_inv_8
xup vout up_bottom cap_cmim w=10.7u l=10.7u
xdown vout down_bottom cap_cmim w=10.7u l=10.7u
xrest vout 0 cap_cmim w=9.4u l=9.4u
xwire vout 0 cap_cmim w=5.1u l=5.1u

.control
set wr_singlescale
set wr_vecnames
save drive vin vout clk en vdd xs.hold xs.stack xs.track xs.kick xs.wait xs.late xs.top xs.bottom xs.gate xs.link xs.start xs.clamp

* sine, 4 periods of start-up and 40 samples
tran 2p 223n 0 2p
wrdata sine.txt drive vin vout clk en vdd xs.hold xs.stack xs.track xs.kick xs.wait xs.late xs.top xs.bottom xs.gate xs.link xs.start xs.clamp

* full-scale steps
* the track window is widened to 3 ns so that a slow settling is still measured
alterparam amplitude=0
alterparam step=1
alterparam track=3n
alterparam period=8n
reset
tran 2p 48n 0 2p
wrdata step.txt drive vin vout clk en vdd xs.hold xs.stack xs.track xs.kick xs.wait xs.late xs.top xs.bottom xs.gate xs.link xs.start xs.clamp
.endc
.end
