gm/ID sweep of sg13_lv_nmos
.lib cornerMOSlv.lib mos_tt
.temp 27

* devices under test
* w=1u gives per-um figures, and as, ad, ps, pd use the kit's own 0.34 um diffusion length
xm1 d1 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 d2 g 0 0 sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 d3 g 0 0 sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 d4 g 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 d5 g 0 0 sg13_lv_nmos w=1u l=1.0u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias
vg g 0 0
vd1 d1 0 0.6
vd2 d2 0 0.6
vd3 d3 0 0.6
vd4 d4 0 0.6
vd5 d5 0 0.6

* the default abstol of 1 pA leaves the picoamp currents near VGS = 0 off by several percent
.options abstol=1e-15

.dc vg 0 1.2 0.01

.control
* cgg of the PSP model is intrinsic only, so the overlap terms cgsol and cgdol are saved too
save i(vd1) i(vd2) i(vd3) i(vd4) i(vd5)
+ @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[cgg] @n.xm1.nsg13_lv_nmos[cgsol] @n.xm1.nsg13_lv_nmos[cgdol] @n.xm1.nsg13_lv_nmos[vth]
+ @n.xm2.nsg13_lv_nmos[gm] @n.xm2.nsg13_lv_nmos[gds] @n.xm2.nsg13_lv_nmos[cgg] @n.xm2.nsg13_lv_nmos[cgsol] @n.xm2.nsg13_lv_nmos[cgdol] @n.xm2.nsg13_lv_nmos[vth]
+ @n.xm3.nsg13_lv_nmos[gm] @n.xm3.nsg13_lv_nmos[gds] @n.xm3.nsg13_lv_nmos[cgg] @n.xm3.nsg13_lv_nmos[cgsol] @n.xm3.nsg13_lv_nmos[cgdol] @n.xm3.nsg13_lv_nmos[vth]
+ @n.xm4.nsg13_lv_nmos[gm] @n.xm4.nsg13_lv_nmos[gds] @n.xm4.nsg13_lv_nmos[cgg] @n.xm4.nsg13_lv_nmos[cgsol] @n.xm4.nsg13_lv_nmos[cgdol] @n.xm4.nsg13_lv_nmos[vth]
+ @n.xm5.nsg13_lv_nmos[gm] @n.xm5.nsg13_lv_nmos[gds] @n.xm5.nsg13_lv_nmos[cgg] @n.xm5.nsg13_lv_nmos[cgsol] @n.xm5.nsg13_lv_nmos[cgdol] @n.xm5.nsg13_lv_nmos[vth]
run
wrdata gmid.dat i(vd1) @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[cgg] @n.xm1.nsg13_lv_nmos[cgsol] @n.xm1.nsg13_lv_nmos[cgdol] @n.xm1.nsg13_lv_nmos[vth]
+ i(vd2) @n.xm2.nsg13_lv_nmos[gm] @n.xm2.nsg13_lv_nmos[gds] @n.xm2.nsg13_lv_nmos[cgg] @n.xm2.nsg13_lv_nmos[cgsol] @n.xm2.nsg13_lv_nmos[cgdol] @n.xm2.nsg13_lv_nmos[vth]
+ i(vd3) @n.xm3.nsg13_lv_nmos[gm] @n.xm3.nsg13_lv_nmos[gds] @n.xm3.nsg13_lv_nmos[cgg] @n.xm3.nsg13_lv_nmos[cgsol] @n.xm3.nsg13_lv_nmos[cgdol] @n.xm3.nsg13_lv_nmos[vth]
+ i(vd4) @n.xm4.nsg13_lv_nmos[gm] @n.xm4.nsg13_lv_nmos[gds] @n.xm4.nsg13_lv_nmos[cgg] @n.xm4.nsg13_lv_nmos[cgsol] @n.xm4.nsg13_lv_nmos[cgdol] @n.xm4.nsg13_lv_nmos[vth]
+ i(vd5) @n.xm5.nsg13_lv_nmos[gm] @n.xm5.nsg13_lv_nmos[gds] @n.xm5.nsg13_lv_nmos[cgg] @n.xm5.nsg13_lv_nmos[cgsol] @n.xm5.nsg13_lv_nmos[cgdol] @n.xm5.nsg13_lv_nmos[vth]
.endc

.end
