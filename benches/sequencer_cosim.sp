* sequencer co-simulation in Icarus through d_cosim

.subckt sequencer_cosim vdd vss clk pd dout0 dout1 dout2 dout3 dout4 dout5 cal hold valid trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35

* inputs
abridge_in [dout0 dout1 dout2 dout3 dout4 dout5 clk pd] [ddout0 ddout1 ddout2 ddout3 ddout4 ddout5 dclk dpd] bridge_in

* ports listed from the most significant bit of {pd, clk, dout} and {valid, hold, cal, trim}
acore [dpd dclk ddout5 ddout4 ddout3 ddout2 ddout1 ddout0] [dvalid dhold dcal dtrim35 dtrim34 dtrim33 dtrim32 dtrim31 dtrim30 dtrim29 dtrim28 dtrim27 dtrim26 dtrim25 dtrim24 dtrim23 dtrim22 dtrim21 dtrim20 dtrim19 dtrim18 dtrim17 dtrim16 dtrim15 dtrim14 dtrim13 dtrim12 dtrim11 dtrim10 dtrim9 dtrim8 dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] null core

* outputs
abridge_out [dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dtrim6 dtrim7 dtrim8 dtrim9 dtrim10 dtrim11 dtrim12 dtrim13 dtrim14 dtrim15 dtrim16 dtrim17 dtrim18 dtrim19 dtrim20 dtrim21 dtrim22 dtrim23 dtrim24 dtrim25 dtrim26 dtrim27 dtrim28 dtrim29 dtrim30 dtrim31 dtrim32 dtrim33 dtrim34 dtrim35 dcal dhold dvalid] [atrim0 atrim1 atrim2 atrim3 atrim4 atrim5 atrim6 atrim7 atrim8 atrim9 atrim10 atrim11 atrim12 atrim13 atrim14 atrim15 atrim16 atrim17 atrim18 atrim19 atrim20 atrim21 atrim22 atrim23 atrim24 atrim25 atrim26 atrim27 atrim28 atrim29 atrim30 atrim31 atrim32 atrim33 atrim34 atrim35 acal ahold avalid] bridge_out
xbuffer_trim0 trim0 atrim0 vdd vss sg13g2_buf_1
xbuffer_trim1 trim1 atrim1 vdd vss sg13g2_buf_1
xbuffer_trim2 trim2 atrim2 vdd vss sg13g2_buf_1
xbuffer_trim3 trim3 atrim3 vdd vss sg13g2_buf_1
xbuffer_trim4 trim4 atrim4 vdd vss sg13g2_buf_1
xbuffer_trim5 trim5 atrim5 vdd vss sg13g2_buf_1
xbuffer_trim6 trim6 atrim6 vdd vss sg13g2_buf_1
xbuffer_trim7 trim7 atrim7 vdd vss sg13g2_buf_1
xbuffer_trim8 trim8 atrim8 vdd vss sg13g2_buf_1
xbuffer_trim9 trim9 atrim9 vdd vss sg13g2_buf_1
xbuffer_trim10 trim10 atrim10 vdd vss sg13g2_buf_1
xbuffer_trim11 trim11 atrim11 vdd vss sg13g2_buf_1
xbuffer_trim12 trim12 atrim12 vdd vss sg13g2_buf_1
xbuffer_trim13 trim13 atrim13 vdd vss sg13g2_buf_1
xbuffer_trim14 trim14 atrim14 vdd vss sg13g2_buf_1
xbuffer_trim15 trim15 atrim15 vdd vss sg13g2_buf_1
xbuffer_trim16 trim16 atrim16 vdd vss sg13g2_buf_1
xbuffer_trim17 trim17 atrim17 vdd vss sg13g2_buf_1
xbuffer_trim18 trim18 atrim18 vdd vss sg13g2_buf_1
xbuffer_trim19 trim19 atrim19 vdd vss sg13g2_buf_1
xbuffer_trim20 trim20 atrim20 vdd vss sg13g2_buf_1
xbuffer_trim21 trim21 atrim21 vdd vss sg13g2_buf_1
xbuffer_trim22 trim22 atrim22 vdd vss sg13g2_buf_1
xbuffer_trim23 trim23 atrim23 vdd vss sg13g2_buf_1
xbuffer_trim24 trim24 atrim24 vdd vss sg13g2_buf_1
xbuffer_trim25 trim25 atrim25 vdd vss sg13g2_buf_1
xbuffer_trim26 trim26 atrim26 vdd vss sg13g2_buf_1
xbuffer_trim27 trim27 atrim27 vdd vss sg13g2_buf_1
xbuffer_trim28 trim28 atrim28 vdd vss sg13g2_buf_1
xbuffer_trim29 trim29 atrim29 vdd vss sg13g2_buf_1
xbuffer_trim30 trim30 atrim30 vdd vss sg13g2_buf_1
xbuffer_trim31 trim31 atrim31 vdd vss sg13g2_buf_1
xbuffer_trim32 trim32 atrim32 vdd vss sg13g2_buf_1
xbuffer_trim33 trim33 atrim33 vdd vss sg13g2_buf_1
xbuffer_trim34 trim34 atrim34 vdd vss sg13g2_buf_1
xbuffer_trim35 trim35 atrim35 vdd vss sg13g2_buf_1
xbuffer_cal cal acal vdd vss sg13g2_buf_1
xbuffer_hold hold ahold vdd vss sg13g2_buf_1
xbuffer_valid valid avalid vdd vss sg13g2_buf_1

* One threshold, because a level between two reads as unknown, and
* Icarus takes 0 to x and x to 1 as two rising clock edges.
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
* Outputs follow the clock by 1 ns, about the routed block's slow-corner
* clock-to-output time. ngspice lowers the case of the path, so the project
* must sit in a lower-case folder.
.model core d_cosim simulation="ivlng" delay=5p sim_args=["$ROOT/build/cosim/sequencer_cosim.vvp"]

.ends sequencer_cosim
