sequencer co-simulation smoke test
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include sequencer_cosim.sp
.param vdd=1.2

vsupply vdd 0 {vdd}

* clock, pd and a fixed code through kit buffers
vclock clock_source 0 pulse(0 {vdd} 0 30p 30p 1.47n 5n)
xclock clk clock_source vdd 0 sg13g2_buf_1
vpower pd_source 0 pwl(0 {vdd} 22n {vdd} 22.03n 0)
xpower pd pd_source vdd 0 sg13g2_buf_1
vhigh high 0 {vdd}
xdout5 dout5 high vdd 0 sg13g2_buf_1
xdout4 dout4 0 vdd 0 sg13g2_buf_1
xdout3 dout3 high vdd 0 sg13g2_buf_1
xdout2 dout2 0 vdd 0 sg13g2_buf_1
xdout1 dout1 high vdd 0 sg13g2_buf_1
xdout0 dout0 0 vdd 0 sg13g2_buf_1

xsequencer vdd 0 clk pd dout0 dout1 dout2 dout3 dout4 dout5 cal hold valid trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 sequencer_cosim

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
save vdd pd cal hold valid trim0 trim5 trim6 trim11 trim12 trim17 trim18 trim23 trim24 trim29 trim30 trim35
tran 10p 280n

* edges 10, 46 and 48 after the release at 22 ns, each 1 ns late
let half = v(vdd)[0] / 2
meas tran released when v(pd)=$&half fall=1
meas tran cal_rise when v(cal)=$&half rise=1
meas tran cal_fall when v(cal)=$&half fall=1
meas tran valid_rise when v(valid)=$&half rise=1
let cal_cycles = floor((cal_rise - released) / 5n + 0.5)
let search_cycles = floor((cal_fall - cal_rise) / 5n + 0.5)
let valid_cycles = floor((valid_rise - released) / 5n + 0.5)
echo cal_cycles = $&cal_cycles
echo search_cycles = $&search_cycles
echo valid_cycles = $&valid_cycles

* a decision of 1 clears every bit, and of 0 keeps it
let last = length(time) - 1
let cleared_bits_high = (v(trim0)[last] + v(trim5)[last] + v(trim12)[last] + v(trim17)[last] + v(trim24)[last] + v(trim29)[last]) / (2 * half)
let kept_bits_high = (v(trim6)[last] + v(trim11)[last] + v(trim18)[last] + v(trim23)[last] + v(trim30)[last] + v(trim35)[last]) / (2 * half)
echo cleared_bits_high = $&cleared_bits_high
echo kept_bits_high = $&kept_bits_high
.endc

.end
