wake from power-down, adc_core with the sequencer co-simulated
.include fixture.sp
.include sequencer_cosim.sp
.include ../circuits/slice.sp
.include ../circuits/adc_core.sp
.param vcm=0.7 lsb=18.75m

* supplies and bench sources
vdd vdd 0 pwl(0 0 2n {vdd})
vbench vbench 0 pwl(0 0 2n {vdd})
xref vrefp vcm bench_references
xbias vbench ibias bench_bias
xclk vbench clk bench_clock
vpd pdsrc 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
xpd pd pdsrc vbench 0 sg13g2_buf_1

* input, eight mid-code levels in turn, one a period
vsp inps 0 pwl(0 {vcm-26.5*lsb/2} 2.55n {vcm-26.5*lsb/2} 2.58n {vcm+18.5*lsb/2} 7.55n {vcm+18.5*lsb/2} 7.58n {vcm-11.5*lsb/2} 12.55n {vcm-11.5*lsb/2} 12.58n {vcm+5.5*lsb/2} 17.55n {vcm+5.5*lsb/2} 17.58n {vcm+30.5*lsb/2} 22.55n {vcm+30.5*lsb/2} 22.58n {vcm-19.5*lsb/2} 27.55n {vcm-19.5*lsb/2} 27.58n {vcm-2.5*lsb/2} 32.55n {vcm-2.5*lsb/2} 32.58n {vcm+12.5*lsb/2} 37.55n {vcm+12.5*lsb/2} 37.58n {vcm-26.5*lsb/2} 42.55n {vcm-26.5*lsb/2} 42.58n {vcm+18.5*lsb/2} 47.55n {vcm+18.5*lsb/2} 47.58n {vcm-11.5*lsb/2} 52.55n {vcm-11.5*lsb/2} 52.58n {vcm+5.5*lsb/2} 57.55n {vcm+5.5*lsb/2} 57.58n {vcm+30.5*lsb/2} 62.55n {vcm+30.5*lsb/2} 62.58n {vcm-19.5*lsb/2} 67.55n {vcm-19.5*lsb/2} 67.58n {vcm-2.5*lsb/2} 72.55n {vcm-2.5*lsb/2} 72.58n {vcm+12.5*lsb/2} 77.55n {vcm+12.5*lsb/2} 77.58n {vcm-26.5*lsb/2} 82.55n {vcm-26.5*lsb/2} 82.58n {vcm+18.5*lsb/2} 87.55n {vcm+18.5*lsb/2} 87.58n {vcm-11.5*lsb/2} 92.55n {vcm-11.5*lsb/2} 92.58n {vcm+5.5*lsb/2} 97.55n {vcm+5.5*lsb/2} 97.58n {vcm+30.5*lsb/2} 102.55n {vcm+30.5*lsb/2} 102.58n {vcm-19.5*lsb/2} 107.55n {vcm-19.5*lsb/2} 107.58n {vcm-2.5*lsb/2} 112.55n {vcm-2.5*lsb/2} 112.58n {vcm+12.5*lsb/2} 117.55n {vcm+12.5*lsb/2} 117.58n {vcm-26.5*lsb/2} 122.55n {vcm-26.5*lsb/2} 122.58n {vcm+18.5*lsb/2} 127.55n {vcm+18.5*lsb/2} 127.58n {vcm-11.5*lsb/2} 132.55n {vcm-11.5*lsb/2} 132.58n {vcm+5.5*lsb/2} 137.55n {vcm+5.5*lsb/2} 137.58n {vcm+30.5*lsb/2} 142.55n {vcm+30.5*lsb/2} 142.58n {vcm-19.5*lsb/2} 147.55n {vcm-19.5*lsb/2} 147.58n {vcm-2.5*lsb/2} 152.55n {vcm-2.5*lsb/2} 152.58n {vcm+12.5*lsb/2} 157.55n {vcm+12.5*lsb/2} 157.58n {vcm-26.5*lsb/2} 162.55n {vcm-26.5*lsb/2} 162.58n {vcm+18.5*lsb/2} 167.55n {vcm+18.5*lsb/2} 167.58n {vcm-11.5*lsb/2} 172.55n {vcm-11.5*lsb/2} 172.58n {vcm+5.5*lsb/2} 177.55n {vcm+5.5*lsb/2} 177.58n {vcm+30.5*lsb/2} 182.55n {vcm+30.5*lsb/2} 182.58n {vcm-19.5*lsb/2} 187.55n {vcm-19.5*lsb/2} 187.58n {vcm-2.5*lsb/2} 192.55n {vcm-2.5*lsb/2} 192.58n {vcm+12.5*lsb/2} 197.55n {vcm+12.5*lsb/2} 197.58n {vcm-26.5*lsb/2} 202.55n {vcm-26.5*lsb/2} 202.58n {vcm+18.5*lsb/2} 207.55n {vcm+18.5*lsb/2} 207.58n {vcm-11.5*lsb/2} 212.55n {vcm-11.5*lsb/2} 212.58n {vcm+5.5*lsb/2} 217.55n {vcm+5.5*lsb/2} 217.58n {vcm+30.5*lsb/2} 222.55n {vcm+30.5*lsb/2} 222.58n {vcm-19.5*lsb/2} 227.55n {vcm-19.5*lsb/2} 227.58n {vcm-2.5*lsb/2} 232.55n {vcm-2.5*lsb/2} 232.58n {vcm+12.5*lsb/2} 237.55n {vcm+12.5*lsb/2} 237.58n {vcm-26.5*lsb/2} 242.55n {vcm-26.5*lsb/2} 242.58n {vcm+18.5*lsb/2} 247.55n {vcm+18.5*lsb/2} 247.58n {vcm-11.5*lsb/2} 252.55n {vcm-11.5*lsb/2} 252.58n {vcm+5.5*lsb/2} 257.55n {vcm+5.5*lsb/2} 257.58n {vcm+30.5*lsb/2} 262.55n {vcm+30.5*lsb/2} 262.58n {vcm-19.5*lsb/2} 267.55n {vcm-19.5*lsb/2} 267.58n {vcm-2.5*lsb/2} 272.55n {vcm-2.5*lsb/2} 272.58n {vcm+12.5*lsb/2} 277.55n {vcm+12.5*lsb/2} 277.58n {vcm-26.5*lsb/2} 282.55n {vcm-26.5*lsb/2} 282.58n {vcm+18.5*lsb/2} 287.55n {vcm+18.5*lsb/2} 287.58n {vcm-11.5*lsb/2} 292.55n {vcm-11.5*lsb/2} 292.58n {vcm+5.5*lsb/2} 297.55n {vcm+5.5*lsb/2} 297.58n {vcm+30.5*lsb/2} 302.55n {vcm+30.5*lsb/2} 302.58n {vcm-19.5*lsb/2} 307.55n {vcm-19.5*lsb/2} 307.58n {vcm-2.5*lsb/2} 312.55n {vcm-2.5*lsb/2} 312.58n {vcm+12.5*lsb/2} 317.55n {vcm+12.5*lsb/2} 317.58n {vcm-26.5*lsb/2} 322.55n {vcm-26.5*lsb/2} 322.58n {vcm+18.5*lsb/2} 327.55n {vcm+18.5*lsb/2} 327.58n {vcm-11.5*lsb/2} 332.55n {vcm-11.5*lsb/2} 332.58n {vcm+5.5*lsb/2} 337.55n {vcm+5.5*lsb/2} 337.58n {vcm+30.5*lsb/2} 342.55n {vcm+30.5*lsb/2} 342.58n {vcm-19.5*lsb/2} 347.55n {vcm-19.5*lsb/2} 347.58n {vcm-2.5*lsb/2} 352.55n {vcm-2.5*lsb/2} 352.58n {vcm+12.5*lsb/2} 357.55n {vcm+12.5*lsb/2} 357.58n {vcm-26.5*lsb/2} 362.55n {vcm-26.5*lsb/2} 362.58n {vcm+18.5*lsb/2} 367.55n {vcm+18.5*lsb/2} 367.58n {vcm-11.5*lsb/2} 372.55n {vcm-11.5*lsb/2} 372.58n {vcm+5.5*lsb/2} 377.55n {vcm+5.5*lsb/2} 377.58n {vcm+30.5*lsb/2} 382.55n {vcm+30.5*lsb/2} 382.58n {vcm-19.5*lsb/2} 387.55n {vcm-19.5*lsb/2} 387.58n {vcm-2.5*lsb/2} 392.55n {vcm-2.5*lsb/2} 392.58n {vcm+12.5*lsb/2} 397.55n {vcm+12.5*lsb/2} 397.58n {vcm-26.5*lsb/2})
vsn inns 0 pwl(0 {vcm+26.5*lsb/2} 2.55n {vcm+26.5*lsb/2} 2.58n {vcm-18.5*lsb/2} 7.55n {vcm-18.5*lsb/2} 7.58n {vcm+11.5*lsb/2} 12.55n {vcm+11.5*lsb/2} 12.58n {vcm-5.5*lsb/2} 17.55n {vcm-5.5*lsb/2} 17.58n {vcm-30.5*lsb/2} 22.55n {vcm-30.5*lsb/2} 22.58n {vcm+19.5*lsb/2} 27.55n {vcm+19.5*lsb/2} 27.58n {vcm+2.5*lsb/2} 32.55n {vcm+2.5*lsb/2} 32.58n {vcm-12.5*lsb/2} 37.55n {vcm-12.5*lsb/2} 37.58n {vcm+26.5*lsb/2} 42.55n {vcm+26.5*lsb/2} 42.58n {vcm-18.5*lsb/2} 47.55n {vcm-18.5*lsb/2} 47.58n {vcm+11.5*lsb/2} 52.55n {vcm+11.5*lsb/2} 52.58n {vcm-5.5*lsb/2} 57.55n {vcm-5.5*lsb/2} 57.58n {vcm-30.5*lsb/2} 62.55n {vcm-30.5*lsb/2} 62.58n {vcm+19.5*lsb/2} 67.55n {vcm+19.5*lsb/2} 67.58n {vcm+2.5*lsb/2} 72.55n {vcm+2.5*lsb/2} 72.58n {vcm-12.5*lsb/2} 77.55n {vcm-12.5*lsb/2} 77.58n {vcm+26.5*lsb/2} 82.55n {vcm+26.5*lsb/2} 82.58n {vcm-18.5*lsb/2} 87.55n {vcm-18.5*lsb/2} 87.58n {vcm+11.5*lsb/2} 92.55n {vcm+11.5*lsb/2} 92.58n {vcm-5.5*lsb/2} 97.55n {vcm-5.5*lsb/2} 97.58n {vcm-30.5*lsb/2} 102.55n {vcm-30.5*lsb/2} 102.58n {vcm+19.5*lsb/2} 107.55n {vcm+19.5*lsb/2} 107.58n {vcm+2.5*lsb/2} 112.55n {vcm+2.5*lsb/2} 112.58n {vcm-12.5*lsb/2} 117.55n {vcm-12.5*lsb/2} 117.58n {vcm+26.5*lsb/2} 122.55n {vcm+26.5*lsb/2} 122.58n {vcm-18.5*lsb/2} 127.55n {vcm-18.5*lsb/2} 127.58n {vcm+11.5*lsb/2} 132.55n {vcm+11.5*lsb/2} 132.58n {vcm-5.5*lsb/2} 137.55n {vcm-5.5*lsb/2} 137.58n {vcm-30.5*lsb/2} 142.55n {vcm-30.5*lsb/2} 142.58n {vcm+19.5*lsb/2} 147.55n {vcm+19.5*lsb/2} 147.58n {vcm+2.5*lsb/2} 152.55n {vcm+2.5*lsb/2} 152.58n {vcm-12.5*lsb/2} 157.55n {vcm-12.5*lsb/2} 157.58n {vcm+26.5*lsb/2} 162.55n {vcm+26.5*lsb/2} 162.58n {vcm-18.5*lsb/2} 167.55n {vcm-18.5*lsb/2} 167.58n {vcm+11.5*lsb/2} 172.55n {vcm+11.5*lsb/2} 172.58n {vcm-5.5*lsb/2} 177.55n {vcm-5.5*lsb/2} 177.58n {vcm-30.5*lsb/2} 182.55n {vcm-30.5*lsb/2} 182.58n {vcm+19.5*lsb/2} 187.55n {vcm+19.5*lsb/2} 187.58n {vcm+2.5*lsb/2} 192.55n {vcm+2.5*lsb/2} 192.58n {vcm-12.5*lsb/2} 197.55n {vcm-12.5*lsb/2} 197.58n {vcm+26.5*lsb/2} 202.55n {vcm+26.5*lsb/2} 202.58n {vcm-18.5*lsb/2} 207.55n {vcm-18.5*lsb/2} 207.58n {vcm+11.5*lsb/2} 212.55n {vcm+11.5*lsb/2} 212.58n {vcm-5.5*lsb/2} 217.55n {vcm-5.5*lsb/2} 217.58n {vcm-30.5*lsb/2} 222.55n {vcm-30.5*lsb/2} 222.58n {vcm+19.5*lsb/2} 227.55n {vcm+19.5*lsb/2} 227.58n {vcm+2.5*lsb/2} 232.55n {vcm+2.5*lsb/2} 232.58n {vcm-12.5*lsb/2} 237.55n {vcm-12.5*lsb/2} 237.58n {vcm+26.5*lsb/2} 242.55n {vcm+26.5*lsb/2} 242.58n {vcm-18.5*lsb/2} 247.55n {vcm-18.5*lsb/2} 247.58n {vcm+11.5*lsb/2} 252.55n {vcm+11.5*lsb/2} 252.58n {vcm-5.5*lsb/2} 257.55n {vcm-5.5*lsb/2} 257.58n {vcm-30.5*lsb/2} 262.55n {vcm-30.5*lsb/2} 262.58n {vcm+19.5*lsb/2} 267.55n {vcm+19.5*lsb/2} 267.58n {vcm+2.5*lsb/2} 272.55n {vcm+2.5*lsb/2} 272.58n {vcm-12.5*lsb/2} 277.55n {vcm-12.5*lsb/2} 277.58n {vcm+26.5*lsb/2} 282.55n {vcm+26.5*lsb/2} 282.58n {vcm-18.5*lsb/2} 287.55n {vcm-18.5*lsb/2} 287.58n {vcm+11.5*lsb/2} 292.55n {vcm+11.5*lsb/2} 292.58n {vcm-5.5*lsb/2} 297.55n {vcm-5.5*lsb/2} 297.58n {vcm-30.5*lsb/2} 302.55n {vcm-30.5*lsb/2} 302.58n {vcm+19.5*lsb/2} 307.55n {vcm+19.5*lsb/2} 307.58n {vcm+2.5*lsb/2} 312.55n {vcm+2.5*lsb/2} 312.58n {vcm-12.5*lsb/2} 317.55n {vcm-12.5*lsb/2} 317.58n {vcm+26.5*lsb/2} 322.55n {vcm+26.5*lsb/2} 322.58n {vcm-18.5*lsb/2} 327.55n {vcm-18.5*lsb/2} 327.58n {vcm+11.5*lsb/2} 332.55n {vcm+11.5*lsb/2} 332.58n {vcm-5.5*lsb/2} 337.55n {vcm-5.5*lsb/2} 337.58n {vcm-30.5*lsb/2} 342.55n {vcm-30.5*lsb/2} 342.58n {vcm+19.5*lsb/2} 347.55n {vcm+19.5*lsb/2} 347.58n {vcm+2.5*lsb/2} 352.55n {vcm+2.5*lsb/2} 352.58n {vcm-12.5*lsb/2} 357.55n {vcm-12.5*lsb/2} 357.58n {vcm+26.5*lsb/2} 362.55n {vcm+26.5*lsb/2} 362.58n {vcm-18.5*lsb/2} 367.55n {vcm-18.5*lsb/2} 367.58n {vcm+11.5*lsb/2} 372.55n {vcm+11.5*lsb/2} 372.58n {vcm-5.5*lsb/2} 377.55n {vcm-5.5*lsb/2} 377.58n {vcm-30.5*lsb/2} 382.55n {vcm-30.5*lsb/2} 382.58n {vcm+19.5*lsb/2} 387.55n {vcm+19.5*lsb/2} 387.58n {vcm+2.5*lsb/2} 392.55n {vcm+2.5*lsb/2} 392.58n {vcm-12.5*lsb/2} 397.55n {vcm-12.5*lsb/2} 397.58n {vcm+26.5*lsb/2})
rsp inps vinp 50
rsn inns vinn 50

xseq vdd 0 clk pd d0 d1 d2 d3 d4 d5 cal hold valid
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 sequencer_cosim

xadc vdd 0 vrefp vcm ibias vinp vinn clk pd cal hold
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35
+ d0 d1 d2 d3 d4 d5 adc_core

.tran 50p 400n uic
.control
save v(clk) v(pd) v(valid) v(cal) v(inps) v(inns) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35)
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(clk) v(pd) v(valid) v(cal) v(inps) v(inns) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35)
.endc
.end
