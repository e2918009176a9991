.subckt sampler vdd vss clk en vin vout

* phase logic
xhold_nclk hold clk stack vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ nand, fast hold edge
xhold_nen  stack en vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ stacked, as wide as xhold_nclk
xhold_pclk hold clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ matches the nand pull-down
xhold_pen  hold en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ matches the nand pull-down
xtrack_n   track hold vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u   $ drives kick inverter and xstart
xtrack_p   track hold vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ twice the nmos for equal edges
xkick_n    kick track vss vss sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u    $ drives the 65 fF lift capacitor
xkick_p    kick track vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u  $ twice the nmos for equal edges
xwait_n    wait kick vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ light load
xwait_p    wait kick vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ twice the nmos for equal edges
xlate_n    late wait vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ weak, so late lags the gate both ways
xlate_p    late wait vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ weak, as xlate_n

* bootstrap capacitor, about 870 fF so the boost stays above 85 % of vdd
xboot top bottom cap_cmim w=24u l=24u

* charge in hold
xcharge    vdd gate top top sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ refills the top plate within the hold
xbottom    bottom late vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u   $ grounds the bottom plate and through xdrop the gate

* boost in track
xpass      gate link top top sg13_lv_pmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u     $ lifts a 130 fF gate node within 0.3 ns at slow_cold
xinput     vin gate bottom vss sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u  $ raises the bottom plate with the gate node on it
xguard     link vdd start vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ keeps xstart below vdd when link is lifted
xstart     start track bottom vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ beats xrelease at track start
xfollow    link gate bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ holds link at vin where xstart is off

* release at hold
* the rising kick lifts link to the top plate, so xpass is off before the gate falls
xlift kick link cap_cmim w=6.5u l=6.5u  $ about 65 fF, lifts link by over half of vdd
xrelease   link gate top top sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u    $ keeps link on the top plate in hold
xdrop      gate link bottom vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u   $ ties the gate to the bottom plate in hold
xcascode   gate vdd clamp vss sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u  $ wide, so clamp stays near vdd minus vt
xdischarge clamp kick vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ narrow, limits the current through xcascode

* switch
xswitch    vin gate vout vss sg13_lv_nmos w=24u l=0.13u as=7.2p ad=7.2p ps=48.6u pd=48.6u $ 24u for tau near 100 ps into 520 fF
.ends sampler
