* bench sources shared by the converter benches
.param clkon=1

.subckt bench_references vrefp vcm
vref refsrc 0 pwl(0 0 2n {vrefp})
rref refsrc vrefp 10
vcms cmsrc 0 pwl(0 0 2n {vcm})
rcm cmsrc vcm 100
* the reference buffer's 10 ohm and the common-mode source's 100 ohm, so that every
* bench sees the droop that the on-macro decoupling must hold up
.ends

.subckt bench_bias vbench ibias
iref pref 0 10u
xmr pref pref vbench vbench sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmo ibias pref vbench vbench sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* kit pmos mirror standing in for the bias generator, so that the pin saturates against
* vdd when the macro opens its path
.ends

.subckt bench_clock vbench clk params: start=2.5n
vck ckraw 0 pulse(0 {vdd*clkon} {start} 30p 30p 1.47n 5n)
xbuf clk ckraw vbench 0 sg13g2_buf_16
* 200 MHz, 1.5 ns high for track, rising edges at start + k 5 ns; clkon = 0 holds it low;
* the clk pin carries about 80 fF, on which a buf_4 gave 140 ps edges at slow_cold
.ends

.subckt bench_tie vbench lo hi
xlo lo vbench 0 sg13g2_tielo
xhi hi vbench 0 sg13g2_tiehi
.ends
